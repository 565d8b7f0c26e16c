Tabrel overload at G=64, OSR=4: a long hold on vref and the conversion after it
.include single.spice

* SEQUENCE
* One release from reset, then three conversions back to back at G=64, OSR=4 (128 us each,
* starting at 5.5, 133.5 and 261.5 us, integrating from 32 us into each). The first converts
* 0 nA. +300 nA steps in at 170.5 us, ten cycles into the integration of the second, and
* 0 nA returns at 261.5 us, on the edge that starts the third.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
ifaradaic solution we pwl(0 0 170.5u 0 170.501u 300n 261.5u 300n 261.501u 0)

* SETTINGS
vgain7 gain7 0 0
vgain6 gain6 0 0
vgain5 gain5 0 {dvdd}
vgain4 gain4 0 {dvdd}
vgain3 gain3 0 {dvdd}
vgain2 gain2 0 {dvdd}
vgain1 gain1 0 {dvdd}
vgain0 gain0 0 {dvdd}
vosr7 osr7 0 0
vosr6 osr6 0 0
vosr5 osr5 0 0
vosr4 osr4 0 0
vosr3 osr3 0 0
vosr2 osr2 0 0
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(over_c) v(rstwe_c) v(int_c) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(we) v(solution) v(xchannel.xdut.vout) v(xchannel.vmid)

.control
tran 10n 391.5u 0 10n
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF EACH CONVERSION
* Each is read 100 ns after its own ready rises, wherever the control places ready.
meas tran ready_1 when v(ready)=0.6 rise=1
meas tran ready_2 when v(ready)=0.6 rise=2
meas tran ready_3 when v(ready)=0.6 rise=3
let read_1 = ready_1 + 100n
let read_2 = ready_2 + 100n
let read_3 = ready_3 + 100n
meas tran code_zero find code at=$&read_1
meas tran flag_zero find flag at=$&read_1
meas tran code_plus find code at=$&read_2
meas tran flag_plus find flag at=$&read_2
meas tran code_after find code at=$&read_3
meas tran flag_after find flag at=$&read_3
let ready_1_us = 1e6 * ready_1
let ready_2_us = 1e6 * ready_2
let ready_3_us = 1e6 * ready_3
print ready_1_us ready_2_us ready_3_us code_zero flag_zero code_plus flag_plus code_after flag_after

* HOLD AND AMPLIFIER DRIFT
* WE leaves vref at the trip and stays held through the reset period of the third conversion.
let vout = v(xchannel.xdut.vout) - v(xchannel.vmid)
meas tran trip when v(over_c)=$&threshold rise=1 td=170.5u
meas tran hold_start when v(rstwe_c)=$&threshold fall=1 td=170.5u
meas tran hold_end when v(rstwe_c)=$&threshold rise=1 td=170.5u
let trip_us = 1e6 * (trip - 170.5u)
let hold_cycles = (hold_end - hold_start) / 500n
print trip_us hold_cycles
* vout from vmid at fixed times after WE was taken off the loop
let at_1 = hold_start + 1u
let at_2 = hold_start + 2u
let at_5 = hold_start + 5u
let at_10 = hold_start + 10u
let at_20 = hold_start + 20u
let at_40 = hold_start + 40u
let at_60 = hold_start + 60u
let at_85 = hold_start + 85u
meas tran drift_0 find vout at=$&hold_start
meas tran drift_1 find vout at=$&at_1
meas tran drift_2 find vout at=$&at_2
meas tran drift_5 find vout at=$&at_5
meas tran drift_10 find vout at=$&at_10
meas tran drift_20 find vout at=$&at_20
meas tran drift_40 find vout at=$&at_40
meas tran drift_60 find vout at=$&at_60
meas tran drift_85 find vout at=$&at_85
meas tran vout_end find vout at=261.4u
meas tran vout_max max vout from=170.5u to=261.5u
meas tran vout_min min vout from=170.5u to=261.5u
wrdata drift.txt vout v(rstwe_c) v(int_c) v(over_c)

* DOUBLE LAYER
* The potential across Cdl against its value at rest. With +300 nA the rest is taken at
* 261.0 us, 90 us after the step with WE held on vref, and the watch starts at the step, so it
* includes the 3 mV (Rs times 300 nA) by which the rest moves with the current. With 0 nA the
* rest is taken at 293.0 us, at the end of the reset period of the third conversion, and the
* watch starts at 264.5 us, 3 us after the step, while WE is still on vref.
let cdl = v(we) - v(solution)
meas tran rest_plus find cdl at=261.0u
meas tran rest_after find cdl at=293.0u
meas tran high_plus max cdl from=170.5u to=261.5u
meas tran low_plus min cdl from=170.5u to=261.5u
meas tran high_after max cdl from=264.5u to=389.5u
meas tran low_after min cdl from=264.5u to=389.5u
let up_plus = abs(high_plus - rest_plus)
let down_plus = abs(low_plus - rest_plus)
let up_after = abs(high_after - rest_after)
let down_after = abs(low_after - rest_after)
let cdl_plus_mv = 1e3 * (up_plus * (up_plus ge down_plus) + down_plus * (down_plus gt up_plus))
let cdl_after_mv = 1e3 * (up_after * (up_after ge down_after) + down_after * (down_after gt up_after))
print cdl_plus_mv cdl_after_mv

* ROW FIGURES
* The ideal code at zero input and OSR=4 is 1.5; a flagged conversion counts no error.
let flags_missed = 1 - flag_plus
let after_flagged = flag_after
let after_error_codes = abs(code_after - 1.5) * (1 - flag_after)
let cdl_max_mv = cdl_plus_mv * (cdl_plus_mv ge cdl_after_mv) + cdl_after_mv * (cdl_after_mv gt cdl_plus_mv)
print flags_missed after_error_codes after_flagged cdl_max_mv
rusage all
.endc
.end
