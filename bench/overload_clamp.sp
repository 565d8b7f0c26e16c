Tabrel overload clamp: the double layer at +5 and -5 uA, G=1, OSR=16
.include single.spice

* SEQUENCE
* Each polarity is stepped in 0.2 us into a long control reset, while WE sits on vref, and
* rests there for 5.8 Rs*Cdl before the reset ends. The +5 uA conversion runs from 6.5 to
* 14.5 us and the -5 uA one from 22.5 to 30.5 us, each followed by part of another.
vrst rst_n 0 pwl(0 0 6.1u 0 6.101u {dvdd} 16.1u {dvdd} 16.101u 0 22.1u 0 22.101u {dvdd})
ifaradaic solution we pwl(0 0 0.3u 0 0.301u 5u 16.3u 5u 16.301u -5u)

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
vosr3 osr3 0 {dvdd}
vosr2 osr2 0 {dvdd}
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(over_c) v(we) v(solution)

.control
tran 10n 32.6u
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let flag = v(ovr) gt threshold

* FLAG OF EACH CONVERSION
* Each flag is read 100 ns after its own conversion's ready.
meas tran ready_plus when v(ready)=$&threshold rise=1 td=6.1u
meas tran ready_minus when v(ready)=$&threshold rise=1 td=22.1u
let at_plus = ready_plus + 100n
let at_minus = ready_minus + 100n
meas tran flag_plus find flag at=$&at_plus
meas tran flag_minus find flag at=$&at_minus

* DETECTOR
* First trip of the window after each conversion starts integrating at 7.0 and 23.0 us.
meas tran trip_plus when v(over_c)=$&threshold rise=1 td=7u
meas tran trip_minus when v(over_c)=$&threshold rise=1 td=23u
let trip_plus_ns = 1e9 * (trip_plus - 7u)
let trip_minus_ns = 1e9 * (trip_minus - 23u)
print trip_plus_ns trip_minus_ns

* DOUBLE LAYER
* The potential across Cdl against its value at rest with the same current flowing, taken at
* the end of each long reset.
let cdl = v(we) - v(solution)
meas tran rest_plus find cdl at=6.0u
meas tran rest_minus find cdl at=22.0u
meas tran high_plus max cdl from=6.1u to=16.1u
meas tran low_plus min cdl from=6.1u to=16.1u
meas tran high_minus max cdl from=22.1u to=32.6u
meas tran low_minus min cdl from=22.1u to=32.6u
let up_plus = abs(high_plus - rest_plus)
let down_plus = abs(low_plus - rest_plus)
let up_minus = abs(high_minus - rest_minus)
let down_minus = abs(low_minus - rest_minus)
let rest_plus_mv = 1e3 * rest_plus
let rest_minus_mv = 1e3 * rest_minus
print rest_plus_mv rest_minus_mv

* ROW FIGURES
let cdl_plus_mv = 1e3 * (up_plus * (up_plus ge down_plus) + down_plus * (down_plus gt up_plus))
let cdl_minus_mv = 1e3 * (up_minus * (up_minus ge down_minus) + down_minus * (down_minus gt up_minus))
let cdl_max_mv = cdl_plus_mv * (cdl_plus_mv ge cdl_minus_mv) + cdl_minus_mv * (cdl_minus_mv gt cdl_plus_mv)
let flags_missed = 2 - flag_plus - flag_minus
print cdl_plus_mv cdl_minus_mv cdl_max_mv flags_missed
rusage all
.endc
.end
