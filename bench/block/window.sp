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
* ramps slowly out of each side for the trip points and steps out for the delays. Two more
* integrate periods, from 150 and 168 us, step out of one side each for the clamp's delay. It
* comes through 100 kohm, about the integrator's output resistance.
vin vin_source vmidref pwl(0 -1.1 3u -1.1 3.001u 0
+ 10u 0 60u 0.6 60.001u 0
+ 62u 0 112u -0.6 112.001u 0
+ 115u 0 115.001u 0.45 120u 0.45 120.001u 0
+ 125u 0 125.001u -0.45 130u -0.45 130.001u 0
+ 135u 0 135.001u -1.1 140u -1.1 140.001u 0.75 145u 0.75 145.001u -1.1
+ 150u -1.1 150.001u 0 155u 0 155.001u 0.45 160u 0.45 160.001u 0 163u 0 163.001u -1.1
+ 168u -1.1 168.001u 0 173u 0 173.001u -0.45 178u -0.45 178.001u 0 181u 0 181.001u -1.1)
rvin vin_source vout 100k
cvout vout 0 10f $ wire to the integrator output

* ENABLE
* The integrate switch is closed from 3 to 135 us, 150 to 163 us and 168 to 181 us. over holds
* while the clamp latch does, so the switch also opens for 0.5 us at 61, 113 and 122.5 us,
* with vout at vmid, to clear the latch before each trip that is timed.
vint ints 0 pwl(0 0 3u 0 3.001u {vdd} 61u {vdd} 61.001u 0 61.5u 0 61.501u {vdd}
+ 113u {vdd} 113.001u 0 113.5u 0 113.501u {vdd} 122.5u {vdd} 122.501u 0 123u 0 123.001u {vdd}
+ 135u {vdd} 135.001u 0 150u 0 150.001u {vdd}
+ 163u {vdd} 163.001u 0 168u 0 168.001u {vdd} 181u {vdd} 181.001u 0)
rint2 ints wint 100

* WE RESET FROM THE CLOCK DRIVER
* Closed until 1.5 us, then open for good, so that the gates show the latch alone.
vrwe rwes 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vrweb rwebs 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrwe rwes wrstwe 100
rrweb rwebs wrstweb 100

xdut avdd dvdd 0 vout vmid vn iref wint over wrstwe wrstweb clamp clampb tabrel_window

* WE RESET SWITCH AS LOAD
vswitch switchs 0 1.5
rswitch switchs switchd 100
xmnload switchd clamp switchs 0 sg13_hv_nmos w=14u l=0.45u
xmpload switchd clampb switchs avdd sg13_hv_pmos w=36u l=0.4u

* LOAD
xload overo over dvdd 0 sg13g2_buf_1

.save v(over) v(vout) v(vmid) v(xdut.vhi) v(xdut.vlo) v(avdd) v(dvdd) i(va) i(vd) v(clamp) v(clampb)
+ v(wrstwe) v(xdut.trip)
.control
tran 10n 186u 0 20n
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

* CLAMP
* closed is positive while both switch gates are past the middle of avdd.
let halfa = v(avdd)[0] / 2
let closed = (v(clamp) gt halfa) * (v(clampb) lt halfa) - (v(clamp) lt halfa) * (v(clampb) gt halfa)

* rstwe_in passes while the latch is reset
meas tran pass_on find closed at=1u
meas tran pass_off find closed at=2u
meas tran pass_fall when v(clamp)=$&halfa fall=1 td=1.5u
meas tran pass_rise when v(clampb)=$&halfa rise=1 td=1.5u
let pass_errors = (pass_on lt 0.5) + (pass_off gt -0.5)
let pass_delay_ns = 1e9 * (pass_fall - 1.5u)
let pass_skew_ns = 1e9 * (pass_rise - pass_fall)
print pass_errors pass_delay_ns pass_skew_ns

* set by a trip, held after vout comes back, cleared as int opens
let set_first = thigh + 1u
meas tran set_1 find closed at=$&set_first
meas tran set_2 find closed at=156u
meas tran set_3 find closed at=174u
meas tran held_1 min closed from=$&set_first to=60.9u
meas tran held_2 min closed from=156u to=162.9u
meas tran held_3 min closed from=174u to=180.9u
meas tran clear_1 find closed at=61.3u
meas tran clear_2 find closed at=163.3u
meas tran clear_3 find closed at=181.3u
let clamp_missed = (set_1 lt 0.5) + (set_2 lt 0.5) + (set_3 lt 0.5)
let clamp_dropped = (held_1 lt 0.5) + (held_2 lt 0.5) + (held_3 lt 0.5)
let clamp_stuck = (clear_1 gt -0.5) + (clear_2 gt -0.5) + (clear_3 gt -0.5)
print clamp_missed clamp_dropped clamp_stuck

* over holds while the latch does, after vout has come back inside the window
meas tran flag_1 min v(over) from=$&set_first to=60.9u
meas tran flag_2 min v(over) from=156u to=162.9u
meas tran flag_3 min v(over) from=174u to=180.9u
let flag_dropped = (flag_1 lt halfd) + (flag_2 lt halfd) + (flag_3 lt halfd)
print flag_dropped

* never set while disabled or at an enable edge
meas tran az_1 max closed from=1.6u to=3u
meas tran enable_1 max closed from=3u to=10u
meas tran disabled_1 max closed from=135.5u to=150u
meas tran enable_2 max closed from=150u to=155u
meas tran disabled_2 max closed from=163.5u to=168u
meas tran enable_3 max closed from=168u to=173u
meas tran disabled_3 max closed from=181.5u to=186u
let false_clamps = (az_1 gt -0.5) + (enable_1 gt -0.5) + (disabled_1 gt -0.5) + (enable_2 gt -0.5)
+ + (disabled_2 gt -0.5) + (enable_3 gt -0.5) + (disabled_3 gt -0.5)
print false_clamps

* highest trip level at the enable edges, against the latch threshold near the middle of avdd
meas tran trip_enable_1 max v(xdut.trip) from=3u to=10u
meas tran trip_enable_2 max v(xdut.trip) from=150u to=155u
meas tran trip_enable_3 max v(xdut.trip) from=168u to=173u
let trip_enable_12 = trip_enable_1 * (trip_enable_1 ge trip_enable_2) + trip_enable_2 * (trip_enable_2 gt trip_enable_1)
let trip_enable = trip_enable_12 * (trip_enable_12 ge trip_enable_3) + trip_enable_3 * (trip_enable_3 gt trip_enable_12)
let enable_trip_mv = 1e3 * trip_enable
print enable_trip_mv

* delay from a step 100 mV beyond the window to both gates closed, and release after int
meas tran shut_high when closed=0 rise=1 td=155u
meas tran shut_low when closed=0 rise=1 td=173u
meas tran release_high when closed=0 fall=1 td=163u
let clamp_delay_high_ns = 1e9 * (shut_high - 155u)
let clamp_delay_low_ns = 1e9 * (shut_low - 173u)
let clamp_delay_ns = clamp_delay_high_ns * (clamp_delay_high_ns ge clamp_delay_low_ns)
+ + clamp_delay_low_ns * (clamp_delay_low_ns gt clamp_delay_high_ns)
let clamp_release_ns = 1e9 * (release_high - 163u)
print clamp_delay_high_ns clamp_delay_low_ns clamp_delay_ns clamp_release_ns
.endc
.end
