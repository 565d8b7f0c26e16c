tabrel_integrator block testbench
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice

.param ifar=20n

* SUPPLIES
* The integrator has its own avdd so that its current shows alone.
vdd avdd 0 {vdd}
vddo avddo 0 {vdd}
vdvdd dvdd 0 {dvdd}

* REFERENCES
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references

* ELECTRODE
cdl we far 100p
rct we far 100meg
ifaradaic far we {ifar}
rs far ce 10k
vce ce 0 1.5 $ counter-electrode drive

* SWITCH DRIVES
* Reset period from 0 to 500 ns with az closed for its last 250 ns, then the release edge
* at 500 ns, where tabrel_clkdrv opens az first, then the WE reset, closes int and opens the
* plate reset last.
* az starts closed so that the operating point has a defined gate.
vaz az_src 0 pwl(0 0 2n 0 3n {dvdd} 250n {dvdd} 251n 0 500n 0 501n {dvdd})
vrel rel_src 0 pwl(0 0 500n 0 501n {dvdd})
vlo lo 0 0
vhi hi 0 {vdd}
raz az_src az_c 100
rrw rel_src rstwe_c 100
rrp rel_src rstp_c 100
rint rel_src int_c 100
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
xclkdrv avddo dvdd 0 int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i
+ int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* DAC ON THE SHUNT, CODE 32
rtp0 lo tp0 100
rtp1 lo tp1 100
rtp2 lo tp2 100
rtp3 lo tp3 100
rtp4 lo tp4 100
rtp5 hi tp5 100
rtn0 lo tn0 100
rtn1 lo tn1 100
rtn2 lo tn2 100
rtn3 lo tn3 100
rtn4 lo tn4 100
rtn5 hi tn5 100
xdac avddo 0 iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x vout g az azb tabrel_dac
xbias avddo 0 vn ibamp ibcmp iref tabrel_bias

* DEVICE UNDER TEST
xdut avdd 0 we vmid vout ibamp x rstp rstpb int intb tabrel_integrator

* LOADS
xcomparator avddo dvdd 0 vout vmid ibcmp stb stbb d tabrel_comparator
cw_we we 0 15f $ wire, DAC core to integrator caps
cw_vout vout 0 10f $ wire, integrator to comparator
cw_bias ibamp 0 10f $ wire

.save v(vout) v(vmid) v(we) v(int) v(avdd) i(vdd)

.control
* zero input, release charge
* Charge on the floating gate reaches C1 about a hundred times larger, so this run takes
* a tight tolerance and steps of at most 1 ns. With reltol=1e-4 and chgtol=1e-13 alone,
* release_fc moved by 10 fC with the step size. At this tolerance and ff_hot it read -13.601 fC
* with 0.5 ns steps, -13.594 with 1 ns and -13.336 with 2 ns; 1 ns took about 35% less time
* than 0.5 ns (doc/cpu_time.rst).
alterparam ifar=0
reset
option reltol=1e-5 chgtol=1e-14
tran 0.1n 10.5u 0 1n
meas tran vout_zero find v(vout) at=10.5u
meas tran vmid_zero find v(vmid) at=10.5u
meas tran vavdd find v(avdd) at=10.5u
let half = vavdd/2
set half = $&half
meas tran t_int when v(int)=$half rise=1
let t_settle = t_int + 2.5u
meas tran vout_settle find v(vout) at=$&t_settle
let vout_release_mv = 1e3*(vout_settle - vmid_zero)
let release_fc = 1e15*1p*(vout_zero - vmid_zero)
echo "vout_release_mv = $&vout_release_mv"
echo "release_fc = $&release_fc"

* 20 nA into we
alterparam ifar=20n
reset
tran 2n 20.5u
meas tran v_early find v(vout) at=15.5u
meas tran v_late find v(vout) at=20.5u
meas tran iavdd avg i(vdd) from=1.5u to=20.5u
meas tran t_int_ramp when v(int)=$half rise=1
let slope = (v_late - v_early)/5u
let ideal = -20n/1p
let slope_error_pct = 100*(slope/ideal - 1)
* the late ramp extrapolated back to the release, against the zero-input level
let intercept = v_late - slope*(20.5u - t_int_ramp)
let lag_us = 1e6*(intercept - tran1.vout_zero)/(-slope)
let iavdd_ua = -1e6*iavdd

echo "lag_us = $&lag_us"
echo "slope_error_pct = $&slope_error_pct"
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
