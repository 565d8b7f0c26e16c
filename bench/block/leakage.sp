tabrel_dac block testbench, WE leakage
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* REFERENCES
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references

* WE HELD AT VREF BY AN AMMETER
vwe vref we 0

* SWITCH DRIVES
* DAC on the shunt and WE reset open. az opens at 20 ns and stays open. The plate stays on
* vmid, because with WE held the loop is open and vout would carry its drift into WE through C1.
vaz az_src 0 pwl(0 0 20n 0 21n {dvdd})
vlo lo 0 0
vhi hi 0 {dvdd}
raz az_src az_c 100
rrw hi rstwe_c 100
rrp lo rstp_c 100
rint lo int_c 100
rup lo up_c 100
rdn lo dn_c 100
rstb lo stb_c 100
xbint int_i int_c dvdd 0 sg13g2_buf_2
xbrw rstwe_ni rstwe_c dvdd 0 sg13g2_buf_2
xbrp rstp_ni rstp_c dvdd 0 sg13g2_buf_2
xbaz az_ni az_c dvdd 0 sg13g2_buf_2
xbup up_i up_c dvdd 0 sg13g2_buf_2
xbdn dn_i dn_c dvdd 0 sg13g2_buf_2
xbstb stb_i stb_c dvdd 0 sg13g2_buf_2
xclkdrv avdd dvdd 0 int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i
+ int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* TRIM CODES, 32 ON BOTH ARRAYS
vtlo tlo 0 0
vthi thi 0 {vdd}
rtp0 tlo tp0 100
rtp1 tlo tp1 100
rtp2 tlo tp2 100
rtp3 tlo tp3 100
rtp4 tlo tp4 100
rtp5 thi tp5 100
rtn0 tlo tn0 100
rtn1 tlo tn1 100
rtn2 tlo tn2 100
rtn3 tlo tn3 100
rtn4 tlo tn4 100
rtn5 thi tn5 100

* CHANNEL BLOCKS ON WE
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x vout g az azb tabrel_dac
xbias avdd 0 vn ibamp ibcmp iref tabrel_bias
xintegrator avdd 0 we vmid vout ibamp x rstp rstpb int intb tabrel_integrator
xcomparator avdd dvdd 0 vout vmid ibcmp stb stbb d tabrel_comparator
cw_we we 0 15f $ wire, DAC core to integrator caps
cw_vout vout 0 10f $ wire, integrator to comparator
cw_bias ibamp 0 10f $ wire

.save i(vwe) v(g) v(vout)

.control
* With WE held the loop is open, so vout walks to its low end once az opens and drags g
* through the switch overlap. The current is read after 15 us, once both have settled.
* WE LEAKAGE AT 1.2 V, 1.8 V AND LAST 1.5 V, THE VREF OF THE CONVERSION DECKS
alter vrefs dc = 1.2
tran 1n 20u 0 20n
meas tran i_early_1v2 avg i(vwe) from=15u to=17.5u
meas tran i_late_1v2 avg i(vwe) from=17.5u to=20u
let leak_we_1v2_pa = -0.5e12*(i_early_1v2 + i_late_1v2)
print leak_we_1v2_pa
destroy all

alter vrefs dc = 1.8
tran 1n 20u 0 20n
meas tran i_early_1v8 avg i(vwe) from=15u to=17.5u
meas tran i_late_1v8 avg i(vwe) from=17.5u to=20u
let leak_we_1v8_pa = -0.5e12*(i_early_1v8 + i_late_1v8)
print leak_we_1v8_pa
destroy all

alter vrefs dc = 1.5
tran 1n 20u 0 20n
meas tran i_early avg i(vwe) from=15u to=17.5u
meas tran i_late avg i(vwe) from=17.5u to=20u
meas tran g_early find v(g) at=15u
meas tran g_late find v(g) at=20u
meas tran vout_end find v(vout) at=20u
* positive into WE, the sign of an input current
let leak_we_pa = -0.5e12*(i_early + i_late)
let leak_we_1v5_pa = leak_we_pa
let leak_we_change_pa = -1e12*(i_late - i_early)
let g_drift_uv = 1e6*(g_late - g_early)
print leak_we_pa leak_we_1v5_pa leak_we_change_pa g_drift_uv vout_end
.endc
.end
