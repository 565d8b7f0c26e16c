tabrel_window block testbench
.include ../../spice/tabrel_window.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../references.spice
.include comparator_rig.spice

* MID-RAIL REFERENCE
vmidsrc vmidref 0 1.65

* INPUT
* vout starts at the auto-zero level with the window disabled, joins vmid as int closes, then
* ramps slowly out of each side for the trip points and steps out for the delays. It comes
* through 100 kohm, about the integrator's output resistance.
vin vin_source vmidref pwl(0 -1.1 3u -1.1 3.001u 0
+ 10u 0 60u 0.6 60.001u 0
+ 62u 0 112u -0.6 112.001u 0
+ 115u 0 115.001u 0.45 120u 0.45 120.001u 0
+ 125u 0 125.001u -0.45 130u -0.45 130.001u 0
+ 135u 0 135.001u -1.1 140u -1.1 140.001u 0.75 145u 0.75)
rvin vin_source vout 100k
cvout vout 0 10f $ wire to the integrator output

* ENABLE
* The integrate switch closes at 3 us and opens at 135 us.
vint ints 0 pwl(0 0 3u 0 3.001u {vdd} 135u {vdd} 135.001u 0)
rint2 ints wint 100

xdut avdd dvdd 0 vout vmid vn iref wint over tabrel_window

* LOAD
xload overo over dvdd 0 sg13g2_buf_1

.save v(over) v(vout) v(vmid) v(xdut.vhi) v(xdut.vlo) v(avdd) v(dvdd) i(va) i(vd)
.control
tran 10n 145u 0 20n
meas tran vdvdd find v(dvdd) at=1u
let halfd = vdvdd / 2
let excursion = v(vout) - v(vmid)

* trip points on the slow ramps, 12 mV/us
meas tran thigh when v(over)=$&halfd rise=1 td=10u
meas tran tlow when v(over)=$&halfd rise=1 td=62u
meas tran xhigh find excursion at=$&thigh
meas tran xlow find excursion at=$&tlow
let trip_high_mv = 1e3 * xhigh
let trip_low_mv = 1e3 * xlow
print trip_high_mv trip_low_mv

* thresholds that the string sets, for the share of the pairs' offset and delay
meas tran vhi_at find v(xdut.vhi) at=8u
meas tran vlo_at find v(xdut.vlo) at=8u
meas tran vmid_at find v(vmid) at=8u
let string_high_mv = 1e3 * (vhi_at - vmid_at)
let string_low_mv = 1e3 * (vlo_at - vmid_at)
print string_high_mv string_low_mv

* delay to trip, 100 mV beyond the window
meas tran dhigh when v(over)=$&halfd rise=1 td=115u
meas tran dlow when v(over)=$&halfd rise=1 td=125u
let delay_high_ns = 1e9 * (dhigh - 115u)
let delay_low_ns = 1e9 * (dlow - 125u)
print delay_high_ns delay_low_ns

* no trip while disabled, at the enable edge, or in range
meas tran over_az max v(over) from=0.1u to=3u
meas tran over_enable max v(over) from=3u to=10u
meas tran over_disabled max v(over) from=135.1u to=145u
let false_trips = (over_az gt halfd) + (over_enable gt halfd) + (over_disabled gt halfd)
print false_trips

* static current, enabled in range and disabled at the auto-zero level
meas tran qon integ i(va) from=5u to=9u
meas tran qoff integ i(va) from=136u to=139u
meas tran qdon integ i(vd) from=5u to=9u
let idle_ua = -qon / 4u * 1e6
let disabled_ua = -qoff / 3u * 1e6
let idle_dvdd_na = -qdon / 4u * 1e9
let power_uw = idle_ua * v(avdd)[0] + idle_dvdd_na * 1e-3 * vdvdd
print idle_ua disabled_ua idle_dvdd_na power_uw
.endc
.end
