tabrel_dac block testbench
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice

* SUPPLIES
* The loads and the switch drivers have their own avdd so that the DAC and bias current shows alone.
vdd avdd 0 {vdd}
vddl avddl 0 {vdd}
vdvdd dvdd 0 {dvdd}

* REFERENCES
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references

* WE HELD BY AN AMMETER
vwe we 0 1.5
hsense nsense 0 vwe 1

* NOISE INPUT
* The reference source carries no AC value, so the noise runs name this isolated one.
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* SWITCH DRIVES
* rstwe_ni high releases the WE reset. az stays closed, so the gate net sits at the trip point.
vupd upd 0 dc 0 pulse(0 {dvdd} 200n 1n 1n 499n 10u)
vdnd dnd 0 dc 0 pulse(0 {dvdd} 1000n 1n 1n 499n 10u)
vrwd rwd 0 dc {dvdd} pulse(0 {dvdd} 20n 1n 1n 10u 20u)
vlo lo 0 0
rup upd up_c 100
rdn dnd dn_c 100
rrw rwd rstwe_c 100
rint lo int_c 100
rrp lo rstp_c 100
raz lo az_c 100
rstb lo stb_c 100
xbup up_i up_c dvdd 0 sg13g2_buf_2
xbdn dn_i dn_c dvdd 0 sg13g2_buf_2
xbrw rstwe_ni rstwe_c dvdd 0 sg13g2_buf_2
xbint int_i int_c dvdd 0 sg13g2_buf_2
xbrp rstp_ni rstp_c dvdd 0 sg13g2_buf_2
xbaz az_ni az_c dvdd 0 sg13g2_buf_2
xbstb stb_i stb_c dvdd 0 sg13g2_buf_2
xclkdrv avddl dvdd 0 int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i
+ int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* TRIM CODES, 32 ON BOTH ARRAYS
vtp0 tps0 0 0
vtp1 tps1 0 0
vtp2 tps2 0 0
vtp3 tps3 0 0
vtp4 tps4 0 0
vtp5 tps5 0 {vdd}
vtn0 tns0 0 0
vtn1 tns1 0 0
vtn2 tns2 0 0
vtn3 tns3 0 0
vtn4 tns4 0 0
vtn5 tns5 0 {vdd}
rtp0 tps0 tp0 100
rtp1 tps1 tp1 100
rtp2 tps2 tp2 100
rtp3 tps3 tp3 100
rtp4 tps4 tp4 100
rtp5 tps5 tp5 100
rtn0 tns0 tn0 100
rtn1 tns1 tn1 100
rtn2 tns2 tn2 100
rtn3 tns3 tn3 100
rtn4 tns4 tn4 100
rtn5 tns5 tn5 100

* DEVICE UNDER TEST
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x vout g az azb tabrel_dac

* LOADS
* Bias on vn, and the integrator and comparator on the amplifier pins, wired as in the channel.
xbias avdd 0 vn ibamp ibcmp iref tabrel_bias
xintegrator avddl 0 we vmid vout ibamp x rstp rstpb int intb tabrel_integrator
xcomparator avddl dvdd 0 vout vmid ibcmp stb stbb d tabrel_comparator
cw_vout vout 0 10f $ wire, integrator to comparator
cw_bias ibamp 0 10f $ wire

* MATRIX SOLVER
* The sign-off runs KLU, with which ngspice runs no .noise analysis ("Noise simulation is not
* (yet) supported with 'option KLU'"), so this deck takes Sparse 1.3.
.options sparse

.control
* IDLE, BOTH SOURCES ON THE SHUNT
op
let vsup = v(avdd)
let vdig = v(dvdd)
set vs = $&vsup
set vd = $&vdig
let iavdd_ua = -i(vdd)*1e6
let pavdd_uw = iavdd_ua*vsup
let iref_na = 1e9*(@i.xref.iiref[current] + (v(xref.iref_supply) - v(iref))/50g)
let leak_mid = i(vwe)
set leak_mid = $&leak_mid
let leak_mid_pa = 1e12*leak_mid
set leak_mid_pa = $&leak_mid_pa
set iavdd_ua = $&iavdd_ua
set pavdd_uw = $&pavdd_uw
let iref_v = v(iref)
let vn_v = v(vn)
echo "iref_na = $&iref_na"
echo "iref_v = $&iref_v"
echo "vn_v = $&vn_v"

* +IREF AT CODES 0, 30 TO 33 AND 63
* Each current is kept as its offset from 200 nA, because a saved string holds six digits.
alter vupd dc = $vd
foreach code 0 30 31 32 33 63
  let k = 0
  while k < 6
    let level = $vs*(floor($code/2^k) - 2*floor($code/2^(k+1)))
    alter vtp$&k dc = $&level
    let k = k + 1
  end
  op
  let current = i(vwe)*1e9 - 200
  set iup_$code = $&current
end
alter vtp0 dc = 0
alter vtp1 dc = 0
alter vtp2 dc = 0
alter vtp3 dc = 0
alter vtp4 dc = 0
alter vtp5 dc = $vs
alter vupd dc = 0
let iup32_na = 200 + ($iup_32)
let iup0_na = 200 + ($iup_0)
let iup63_na = 200 + ($iup_63)
print iup32_na iup0_na iup63_na

* -IREF AT CODES 0, 30 TO 33 AND 63
alter vdnd dc = $vd
foreach code 0 30 31 32 33 63
  let k = 0
  while k < 6
    let level = $vs*(floor($code/2^k) - 2*floor($code/2^(k+1)))
    alter vtn$&k dc = $&level
    let k = k + 1
  end
  op
  let current = -i(vwe)*1e9 - 200
  set idn_$code = $&current
end
alter vtn0 dc = 0
alter vtn1 dc = 0
alter vtn2 dc = 0
alter vtn3 dc = 0
alter vtn4 dc = 0
alter vtn5 dc = $vs
alter vdnd dc = 0
let idn32_na = 200 + ($idn_32)
let idn0_na = 200 + ($idn_0)
let idn63_na = 200 + ($idn_63)
print idn32_na idn0_na idn63_na

* TRIM STEPS AROUND CODE 32
* The LSB is the mean step from code 0 to 63. A step of zero or below is not monotonic.
let lsb_up_na = (($iup_63) - ($iup_0))/63
let lsb_dn_na = (($idn_63) - ($idn_0))/63
let step_up_30_na = ($iup_31) - ($iup_30)
let step_up_31_na = ($iup_32) - ($iup_31)
let step_up_32_na = ($iup_33) - ($iup_32)
let step_dn_30_na = ($idn_31) - ($idn_30)
let step_dn_31_na = ($idn_32) - ($idn_31)
let step_dn_32_na = ($idn_33) - ($idn_32)
let step_up_30_lsb = step_up_30_na/lsb_up_na
let step_up_31_lsb = step_up_31_na/lsb_up_na
let step_up_32_lsb = step_up_32_na/lsb_up_na
let step_dn_30_lsb = step_dn_30_na/lsb_dn_na
let step_dn_31_lsb = step_dn_31_na/lsb_dn_na
let step_dn_32_lsb = step_dn_32_na/lsb_dn_na
let monotonic_up = step_up_30_na gt 0 and step_up_31_na gt 0 and step_up_32_na gt 0
let monotonic_dn = step_dn_30_na gt 0 and step_dn_31_na gt 0 and step_dn_32_na gt 0
print lsb_up_na step_up_30_na step_up_31_na step_up_32_na
print step_up_30_lsb step_up_31_lsb step_up_32_lsb monotonic_up
print lsb_dn_na step_dn_30_na step_dn_31_na step_dn_32_na
print step_dn_30_lsb step_dn_31_lsb step_dn_32_lsb monotonic_dn
* The smallest of the six is the figure of the monotonicity row.
compose steps values $&step_up_30_lsb $&step_up_31_lsb $&step_up_32_lsb $&step_dn_30_lsb $&step_dn_31_lsb $&step_dn_32_lsb
let step_min_lsb = vecmin(steps)
print step_min_lsb

* IMBALANCE AT CODE 32
let imbalance_pct = 200*(($iup_32) - ($idn_32))/(400 + ($iup_32) + ($idn_32))
echo "imbalance_pct = $&imbalance_pct"

* TRIM REACH AND MEAN STEP
* Both are in percent of the array's own current at code 32.
let iup32 = 200 + ($iup_32)
let idn32 = 200 + ($idn_32)
let reach_p_low_pct = 100*(($iup_0) - ($iup_32))/iup32
let reach_p_high_pct = 100*(($iup_63) - ($iup_32))/iup32
let reach_n_low_pct = 100*(($idn_0) - ($idn_32))/idn32
let reach_n_high_pct = 100*(($idn_63) - ($idn_32))/idn32
let step_p_mean_pct = 100*lsb_up_na/iup32
let step_n_mean_pct = 100*lsb_dn_na/idn32
echo "reach_p_low_pct = $&reach_p_low_pct"
echo "reach_p_high_pct = $&reach_p_high_pct"
echo "reach_n_low_pct = $&reach_n_low_pct"
echo "reach_n_high_pct = $&reach_n_high_pct"
echo "step_p_mean_pct = $&step_p_mean_pct"
echo "step_n_mean_pct = $&step_n_mean_pct"
* worse array for each bound
let reach_low_pct = max(reach_p_low_pct, reach_n_low_pct)
let reach_high_pct = min(reach_p_high_pct, reach_n_high_pct)
let step_mean_max_pct = max(step_p_mean_pct, step_n_mean_pct)
let step_mean_min_pct = min(step_p_mean_pct, step_n_mean_pct)
echo "reach_low_pct = $&reach_low_pct"
echo "reach_high_pct = $&reach_high_pct"
echo "step_mean_max_pct = $&step_mean_max_pct"
echo "step_mean_min_pct = $&step_mean_min_pct"

* COMPLIANCE, WE AND SHUNT TOGETHER FROM 1.2 TO 1.8 V
* dn stays on, so +Iref is on the shunt and -Iref on we
alter vdnd dc = $vd
alter vwe dc = 1.2
alter vrefs dc = 1.2
op
set dn_we_lo = $&i(vwe)
set up_sh_lo = $&i(vrefs)
alter vwe dc = 1.8
alter vrefs dc = 1.8
op
let ddn_we_pct = 100*(i(vwe) - $dn_we_lo)/$dn_we_lo
let dup_shunt_pct = 100*(i(vrefs) - $up_sh_lo)/$up_sh_lo
echo "ddn_we_pct = $&ddn_we_pct"
echo "dup_shunt_pct = $&dup_shunt_pct"
alter vdnd dc = 0
alter vupd dc = $vd
op
set up_we_hi = $&i(vwe)
set dn_sh_hi = $&i(vrefs)
alter vwe dc = 1.2
alter vrefs dc = 1.2
op
let dup_we_pct = 100*($up_we_hi - i(vwe))/i(vwe)
let ddn_shunt_pct = 100*($dn_sh_hi - i(vrefs))/i(vrefs)
echo "dup_we_pct = $&dup_we_pct"
echo "ddn_shunt_pct = $&ddn_shunt_pct"
alter vupd dc = 0

* OFF LEAKAGE INTO WE, VREF AT 1.5 V
echo "leak_we_pa = $leak_mid_pa"
alter vrefs dc = 1.5
op
let leak_lo = abs(i(vwe))
set leak_lo = $&leak_lo
alter vwe dc = 1.8
op
let leak_hi = abs(i(vwe))
let leak_we_max_pa = 1e12*max(abs($leak_mid), max($leak_lo, leak_hi))
echo "leak_we_max_pa = $&leak_we_max_pa"

* WE RESET SWITCH, 10 MV ACROSS IT
alter vrwd dc = 0
alter vwe dc = 1.2
alter vrefs dc = 1.21
op
let r_lo = (v(vref) - v(we))/i(vwe)
set r_lo = $&r_lo
alter vwe dc = 1.5
alter vrefs dc = 1.51
op
let r_mid = (v(vref) - v(we))/i(vwe)
set r_mid = $&r_mid
alter vwe dc = 1.8
alter vrefs dc = 1.81
op
let r_hi = (v(vref) - v(we))/i(vwe)
let rst_ohm = max($r_lo, max($r_mid, r_hi))
echo "rst_ohm = $&rst_ohm"
alter vrwd dc = $vd
alter vwe dc = 1.5
alter vrefs dc = 1.5

* NOISE OF EACH SOURCE ON WE AT 1 KHZ
* The trim array share is taken from codes 0 and 63, where the main device is the same.
alter vupd dc = $vd
noise v(nsense) vnin lin 1 1k 1k
let noise_up_pa = 1e12*onoise_spectrum
echo "noise_up_pa = $&noise_up_pa"
alter vtp5 dc = 0
noise v(nsense) vnin lin 1 1k 1k
set noise_lo = $&onoise_spectrum
alter vtp0 dc = $vs
alter vtp1 dc = $vs
alter vtp2 dc = $vs
alter vtp3 dc = $vs
alter vtp4 dc = $vs
alter vtp5 dc = $vs
noise v(nsense) vnin lin 1 1k 1k
let noise_trim_up_pa = 1e12*sqrt(max(0, onoise_spectrum^2 - $noise_lo^2))
echo "noise_trim_up_pa = $&noise_trim_up_pa"
alter vtp0 dc = 0
alter vtp1 dc = 0
alter vtp2 dc = 0
alter vtp3 dc = 0
alter vtp4 dc = 0
alter vupd dc = 0

alter vdnd dc = $vd
noise v(nsense) vnin lin 1 1k 1k
let noise_dn_pa = 1e12*onoise_spectrum
echo "noise_dn_pa = $&noise_dn_pa"
alter vtn5 dc = 0
noise v(nsense) vnin lin 1 1k 1k
set noise_lo = $&onoise_spectrum
alter vtn0 dc = $vs
alter vtn1 dc = $vs
alter vtn2 dc = $vs
alter vtn3 dc = $vs
alter vtn4 dc = $vs
alter vtn5 dc = $vs
noise v(nsense) vnin lin 1 1k 1k
let noise_trim_dn_pa = 1e12*sqrt(max(0, onoise_spectrum^2 - $noise_lo^2))
echo "noise_trim_dn_pa = $&noise_trim_dn_pa"
alter vtn0 dc = 0
alter vtn1 dc = 0
alter vtn2 dc = 0
alter vtn3 dc = 0
alter vtn4 dc = 0
alter vdnd dc = 0

* SWITCHING CHARGE
* The WE reset is closed until 20 ns, up pulses from 200 ns and dn from 1000 ns, each for 500 ns.
alter vrwd dc = 0
tran 0.05n 1.7u 0 0.5n
meas tran q_rst integ i(vwe) from=10n to=180n
meas tran iup_on avg i(vwe) from=400n to=650n
meas tran t_up_on when v(up)=$vs/2 rise=1
meas tran t_up_off when v(up)=$vs/2 fall=1
meas tran q_up_win integ i(vwe) from=190n to=900n
meas tran idn_on avg i(vwe) from=1200n to=1450n
meas tran t_dn_on when v(dn)=$vs/2 rise=1
meas tran t_dn_off when v(dn)=$vs/2 fall=1
meas tran q_dn_win integ i(vwe) from=990n to=1700n
let q_rst_fc = 1e15*q_rst
let q_up_fc = 1e15*(q_up_win - iup_on*(t_up_off - t_up_on))
let q_dn_fc = 1e15*(q_dn_win - idn_on*(t_dn_off - t_dn_on))
echo "q_rst_fc = $&q_rst_fc"
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"

echo "iavdd_ua = $iavdd_ua"
echo "pavdd_uw = $pavdd_uw"
.endc
.end
