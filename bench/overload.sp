Tabrel overload: ovr and the double layer at G=1, OSR=4 and OSR=16
.include single.spice

* SEQUENCE
* One release from reset, then six conversions back to back: 0 and +150 nA at OSR=4, then
* +300 nA, 0, -300 nA and 0 at OSR=16. Each input changes 100 ns into the reset period of
* its conversion, while WE sits on vref.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr osr_long 0 pwl(0 0 8u 0 8.001u {dvdd})
ifaradaic solution we pwl(0 0 7.6u 0 7.601u 150n 9.6u 150n 9.601u 300n 17.6u 300n 17.601u 0
+ 25.6u 0 25.601u -300n 33.6u -300n 33.601u 0)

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
tran 10n 41.7u
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF EACH CONVERSION
* ready rises at 7.5, 9.5, 17.5, 25.5, 33.5 and 41.5 us; each is read 100 ns later.
meas tran ready_6 when v(ready)=0.6 rise=6
meas tran code_zero_osr4 find code at=7.6u
meas tran flag_zero_osr4 find flag at=7.6u
meas tran code_150_osr4 find code at=9.6u
meas tran flag_150_osr4 find flag at=9.6u
meas tran code_plus find code at=17.6u
meas tran flag_plus find flag at=17.6u
meas tran code_after_plus find code at=25.6u
meas tran flag_after_plus find flag at=25.6u
meas tran code_minus find code at=33.6u
meas tran flag_minus find flag at=33.6u
let at_last = ready_6 + 100n
meas tran code_after_minus find code at=$&at_last
meas tran flag_after_minus find flag at=$&at_last

* DETECTOR
* First trip of the window after each overload starts integrating at 10.0 and 26.0 us.
meas tran trip_plus when v(over_c)=$&threshold rise=1 td=10u
meas tran trip_minus when v(over_c)=$&threshold rise=1 td=26u
let trip_plus_us = 1e6 * (trip_plus - 10u)
let trip_minus_us = 1e6 * (trip_minus - 26u)
print trip_plus_us trip_minus_us

* DOUBLE LAYER
* The potential across Cdl against its value at rest, taken at the end of each reset period
* with the new input flowing and WE on vref. Spikes at the pin drop across Rs and are left out.
let cdl = v(we) - v(solution)
meas tran rest_plus find cdl at=9.95u
meas tran rest_after_plus find cdl at=17.95u
meas tran rest_minus find cdl at=25.95u
meas tran rest_after_minus find cdl at=33.95u
meas tran high_plus max cdl from=10u to=17.5u
meas tran low_plus min cdl from=10u to=17.5u
meas tran high_after_plus max cdl from=18u to=25.5u
meas tran low_after_plus min cdl from=18u to=25.5u
meas tran high_minus max cdl from=26u to=33.5u
meas tran low_minus min cdl from=26u to=33.5u
meas tran high_after_minus max cdl from=34u to=41.5u
meas tran low_after_minus min cdl from=34u to=41.5u
let up_plus = abs(high_plus - rest_plus)
let down_plus = abs(low_plus - rest_plus)
let up_after_plus = abs(high_after_plus - rest_after_plus)
let down_after_plus = abs(low_after_plus - rest_after_plus)
let up_minus = abs(high_minus - rest_minus)
let down_minus = abs(low_minus - rest_minus)
let up_after_minus = abs(high_after_minus - rest_after_minus)
let down_after_minus = abs(low_after_minus - rest_after_minus)
let cdl_plus_mv = 1e3 * (up_plus * (up_plus ge down_plus) + down_plus * (down_plus gt up_plus))
let cdl_after_plus_mv = 1e3 * (up_after_plus * (up_after_plus ge down_after_plus) + down_after_plus * (down_after_plus gt up_after_plus))
let cdl_minus_mv = 1e3 * (up_minus * (up_minus ge down_minus) + down_minus * (down_minus gt up_minus))
let cdl_after_minus_mv = 1e3 * (up_after_minus * (up_after_minus ge down_after_minus) + down_after_minus * (down_after_minus gt up_after_minus))
print cdl_plus_mv cdl_after_plus_mv cdl_minus_mv cdl_after_minus_mv

* ROW FIGURES
* A conversion after an overload counts as an error only where it is not flagged; its ideal
* code at zero input and OSR=16 is 7.5.
let flags_missed = 2 - flag_plus - flag_minus
let false_flags = flag_zero_osr4 + flag_150_osr4
let error_after_plus = abs(code_after_plus - 7.5) * (1 - flag_after_plus)
let error_after_minus = abs(code_after_minus - 7.5) * (1 - flag_after_minus)
let after_error_codes = error_after_plus * (error_after_plus ge error_after_minus) + error_after_minus * (error_after_minus gt error_after_plus)
let cdl_first = cdl_plus_mv * (cdl_plus_mv ge cdl_minus_mv) + cdl_minus_mv * (cdl_minus_mv gt cdl_plus_mv)
let cdl_second = cdl_after_plus_mv * (cdl_after_plus_mv ge cdl_after_minus_mv) + cdl_after_minus_mv * (cdl_after_minus_mv gt cdl_after_plus_mv)
let cdl_max_mv = cdl_first * (cdl_first ge cdl_second) + cdl_second * (cdl_second gt cdl_first)
print flags_missed false_flags after_error_codes cdl_max_mv
rusage all
.endc
.end
