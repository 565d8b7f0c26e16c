Tabrel overload: ovr and the double layer at G=1, OSR=4 and OSR=16
.include single.spice

* SEQUENCE
* A release from reset, then 0, +150 and 0 nA at OSR=4. Each overload then starts from a
* reset of 3.5 us with its current already flowing and WE on vref, so that Cdl has settled
* (three Rs*Cdl) before the rest value is taken. +300 nA and 0 nA follow at OSR=16, then the
* same with -300 nA. Inputs change 100 ns into the reset period of their conversion, or at
* the start of a reset.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd} 13.1u {dvdd} 13.101u 0 16.6u 0 16.601u {dvdd}
+ 34.6u {dvdd} 34.601u 0 38.1u 0 38.101u {dvdd})
vosr osr_long 0 pwl(0 0 13.1u 0 13.101u {dvdd})
ifaradaic solution we pwl(0 0 7.6u 0 7.601u 150n 9.6u 150n 9.601u 0 13.1u 0 13.101u 300n
+ 25.1u 300n 25.101u 0 34.6u 0 34.601u -300n 46.6u -300n 46.601u 0)

* SETTINGS
vgain7 gain7 0 0
vgain6 gain6 0 0
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
vosr7 osr7 0 0
vosr6 osr6 0 0
vosr5 osr5 0 0
vosr4 osr4 0 0
vosr3 osr3 osr_long 0
vosr2 osr2 osr_long 0
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(over_c) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(we) v(solution)

.control
tran 10n 55.7u
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF EACH CONVERSION
* The conversions end at 7.5, 9.5, 11.5, 25.0, 33.0, 46.5 and 54.5 us. Each is read 100 ns
* after its ready rises. The conversion cut short by each reset gives no ready.
meas tran ready_1 when v(ready)=$&threshold rise=1
meas tran ready_2 when v(ready)=$&threshold rise=2
meas tran ready_3 when v(ready)=$&threshold rise=3
meas tran ready_4 when v(ready)=$&threshold rise=4
meas tran ready_5 when v(ready)=$&threshold rise=5
meas tran ready_6 when v(ready)=$&threshold rise=6
meas tran ready_7 when v(ready)=$&threshold rise=7
let at_1 = ready_1 + 100n
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
let at_4 = ready_4 + 100n
let at_5 = ready_5 + 100n
let at_6 = ready_6 + 100n
let at_7 = ready_7 + 100n
meas tran code_zero_osr4 find code at=$&at_1
meas tran flag_zero_osr4 find flag at=$&at_1
meas tran code_150_osr4 find code at=$&at_2
meas tran flag_150_osr4 find flag at=$&at_2
meas tran code_zero_after_150 find code at=$&at_3
meas tran flag_zero_after_150 find flag at=$&at_3
meas tran code_plus find code at=$&at_4
meas tran flag_plus find flag at=$&at_4
meas tran code_after_plus find code at=$&at_5
meas tran flag_after_plus find flag at=$&at_5
meas tran code_minus find code at=$&at_6
meas tran flag_minus find flag at=$&at_6
meas tran code_after_minus find code at=$&at_7
meas tran flag_after_minus find flag at=$&at_7

* DETECTOR
* First trip of the window after each overload starts integrating at 17.5 and 39.0 us.
meas tran trip_plus when v(over_c)=$&threshold rise=1 td=17.5u
meas tran trip_minus when v(over_c)=$&threshold rise=1 td=39u
let trip_plus_us = 1e6 * (trip_plus - 17.5u)
let trip_minus_us = 1e6 * (trip_minus - 39u)
print trip_plus_us trip_minus_us

* DOUBLE LAYER
* The potential across Cdl against its value at rest, with the same current flowing and WE
* on vref for 3.4 us (zero input at the end of the first reset, each overload at the end of
* its own reset). Spikes at the pin drop across Rs and are left out.
let cdl = v(we) - v(solution)
meas tran rest_zero find cdl at=5.0u
meas tran rest_plus find cdl at=16.5u
meas tran rest_minus find cdl at=38.0u
meas tran high_plus max cdl from=17.5u to=25u
meas tran low_plus min cdl from=17.5u to=25u
meas tran high_after_plus max cdl from=25.5u to=33u
meas tran low_after_plus min cdl from=25.5u to=33u
meas tran high_minus max cdl from=39u to=46.5u
meas tran low_minus min cdl from=39u to=46.5u
meas tran high_after_minus max cdl from=47u to=54.5u
meas tran low_after_minus min cdl from=47u to=54.5u
let up_plus = abs(high_plus - rest_plus)
let down_plus = abs(low_plus - rest_plus)
let up_after_plus = abs(high_after_plus - rest_zero)
let down_after_plus = abs(low_after_plus - rest_zero)
let up_minus = abs(high_minus - rest_minus)
let down_minus = abs(low_minus - rest_minus)
let up_after_minus = abs(high_after_minus - rest_zero)
let down_after_minus = abs(low_after_minus - rest_zero)
let cdl_plus_mv = 1e3 * (up_plus * (up_plus ge down_plus) + down_plus * (down_plus gt up_plus))
let cdl_after_plus_mv = 1e3 * (up_after_plus * (up_after_plus ge down_after_plus) + down_after_plus * (down_after_plus gt up_after_plus))
let cdl_minus_mv = 1e3 * (up_minus * (up_minus ge down_minus) + down_minus * (down_minus gt up_minus))
let cdl_after_minus_mv = 1e3 * (up_after_minus * (up_after_minus ge down_after_minus) + down_after_minus * (down_after_minus gt up_after_minus))
print cdl_plus_mv cdl_after_plus_mv cdl_minus_mv cdl_after_minus_mv

* ROW FIGURES
* A conversion after an overload counts as an error only where it is not flagged; its ideal
* code at zero input and OSR=16 is 7.5.
let flags_missed = 2 - flag_plus - flag_minus
let false_flags = flag_zero_osr4 + flag_150_osr4 + flag_zero_after_150
let error_after_plus = abs(code_after_plus - 7.5) * (1 - flag_after_plus)
let error_after_minus = abs(code_after_minus - 7.5) * (1 - flag_after_minus)
let after_error_codes = error_after_plus * (error_after_plus ge error_after_minus) + error_after_minus * (error_after_minus gt error_after_plus)
let cdl_first = cdl_plus_mv * (cdl_plus_mv ge cdl_minus_mv) + cdl_minus_mv * (cdl_minus_mv gt cdl_plus_mv)
let cdl_second = cdl_after_plus_mv * (cdl_after_plus_mv ge cdl_after_minus_mv) + cdl_after_minus_mv * (cdl_after_minus_mv gt cdl_after_plus_mv)
let cdl_max_mv = cdl_first * (cdl_first ge cdl_second) + cdl_second * (cdl_second gt cdl_first)
print code_zero_osr4 code_150_osr4 code_zero_after_150 code_plus code_after_plus code_minus code_after_minus
print flags_missed false_flags after_error_codes cdl_max_mv
rusage all
.endc
.end
