Tabrel overload at G=8: -1.26 of full scale at OSR=16, then the conversion after it
.include single.spice

* SEQUENCE
* One release from reset, then -31.5 nA and 0 nA back to back at G=8, OSR=16. The input
* changes 100 ns into the reset period of the second conversion, while WE sits on vref.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
ifaradaic solution we pwl(0 -31.5n 69.6u -31.5n 69.601u 0)

* SETTINGS
vgain7 gain7 0 0
vgain6 gain6 0 0
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 {dvdd}
vgain1 gain1 0 {dvdd}
vgain0 gain0 0 {dvdd}
vosr7 osr7 0 0
vosr6 osr6 0 0
vosr5 osr5 0 0
vosr4 osr4 0 0
vosr3 osr3 0 {dvdd}
vosr2 osr2 0 {dvdd}
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(over_c) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(we) v(solution)

.control
tran 10n 134.7u
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF EACH CONVERSION
* The conversions end at 69.5 and 133.5 us; each is read 100 ns after its ready rises.
meas tran ready_1 when v(ready)=$&threshold rise=1
meas tran ready_2 when v(ready)=$&threshold rise=2
let at_1 = ready_1 + 100n
let at_2 = ready_2 + 100n
meas tran code_minus find code at=$&at_1
meas tran flag_minus find flag at=$&at_1
meas tran code_after find code at=$&at_2
meas tran flag_after find flag at=$&at_2

* DETECTOR
* Integration starts at 9.5 us, after eight cycles of reset.
meas tran trip_minus when v(over_c)=$&threshold rise=1 td=9.5u
let trip_minus_us = 1e6 * (trip_minus - 9.5u)
print trip_minus_us

* DOUBLE LAYER
* As in the overload deck, against the value at the end of each reset period.
let cdl = v(we) - v(solution)
meas tran rest_minus find cdl at=9.45u
meas tran rest_after find cdl at=73.45u
meas tran high_minus max cdl from=9.5u to=69.5u
meas tran low_minus min cdl from=9.5u to=69.5u
meas tran high_after max cdl from=73.5u to=133.5u
meas tran low_after min cdl from=73.5u to=133.5u
let up_minus = abs(high_minus - rest_minus)
let down_minus = abs(low_minus - rest_minus)
let up_after = abs(high_after - rest_after)
let down_after = abs(low_after - rest_after)
let cdl_minus_mv = 1e3 * (up_minus * (up_minus ge down_minus) + down_minus * (down_minus gt up_minus))
let cdl_after_mv = 1e3 * (up_after * (up_after ge down_after) + down_after * (down_after gt up_after))
print cdl_minus_mv cdl_after_mv

* ROW FIGURES
let flags_missed = 1 - flag_minus
let after_error_codes = abs(code_after - 7.5) * (1 - flag_after)
let cdl_max_mv = cdl_minus_mv * (cdl_minus_mv ge cdl_after_mv) + cdl_after_mv * (cdl_after_mv gt cdl_minus_mv)
print flags_missed after_error_codes cdl_max_mv
rusage all
.endc
.end
