Tabrel overload flag of short conversions: +-1 uA at G=1, OSR=4, each followed by a zero input
.include single.spice

* INPUT AND LENGTH
* The flag bound is searched with --at flag_input=... and flag_osr=...; the rows take the
* defaults, an input beyond the bound at OSR=4.
.param flag_input=1u flag_osr=4
.param span={0.5u*flag_osr}
.param second={5.5u+2*span}

* SEQUENCE
* Each input flows through a reset of 5 us (WE on vref), then converts once, and zero input
* follows in the next conversion, stepped 100 ns into its reset period.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd} {second+1.6u} {dvdd} {second+1.601u} 0
+ {second+5.1u} 0 {second+5.101u} {dvdd})
ifaradaic solution we pwl(0 {flag_input} {5.6u+span} {flag_input} {5.601u+span} 0
+ {second+1.6u} 0 {second+1.601u} {-flag_input} {second+5.6u+span} {-flag_input}
+ {second+5.601u+span} 0)

* SETTINGS
vgain7 gain7 0 0
vgain6 gain6 0 0
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
vosr7 osr7 0 {dvdd*(floor((flag_osr-1)/128)-2*floor((flag_osr-1)/256))}
vosr6 osr6 0 {dvdd*(floor((flag_osr-1)/64)-2*floor((flag_osr-1)/128))}
vosr5 osr5 0 {dvdd*(floor((flag_osr-1)/32)-2*floor((flag_osr-1)/64))}
vosr4 osr4 0 {dvdd*(floor((flag_osr-1)/16)-2*floor((flag_osr-1)/32))}
vosr3 osr3 0 {dvdd*(floor((flag_osr-1)/8)-2*floor((flag_osr-1)/16))}
vosr2 osr2 0 {dvdd*(floor((flag_osr-1)/4)-2*floor((flag_osr-1)/8))}
vosr1 osr1 0 {dvdd*(floor((flag_osr-1)/2)-2*floor((flag_osr-1)/4))}
vosr0 osr0 0 {dvdd*((flag_osr-1)-2*floor((flag_osr-1)/2))}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(over_c) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xchannel.xdut.vout) v(xchannel.vmid)

.csparam span={span}
.csparam second={second}
.csparam stop_time={second+6.7u+2*span}

.control
tran 10n $&stop_time
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF EACH CONVERSION
meas tran ready_1 when v(ready)=$&threshold rise=1
meas tran ready_2 when v(ready)=$&threshold rise=2
meas tran ready_3 when v(ready)=$&threshold rise=3
meas tran ready_4 when v(ready)=$&threshold rise=4
let at_1 = ready_1 + 100n
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
let at_4 = ready_4 + 100n
meas tran code_plus find code at=$&at_1
meas tran flag_plus find flag at=$&at_1
meas tran code_after_plus find code at=$&at_2
meas tran flag_after_plus find flag at=$&at_2
meas tran code_minus find code at=$&at_3
meas tran flag_minus find flag at=$&at_3
meas tran code_after_minus find code at=$&at_4
meas tran flag_after_minus find flag at=$&at_4

* SWING OF VOUT WHILE INTEGRATING
* Integration runs from half a cycle after each conversion starts to its end; the first 50 ns
* leave out the step from the auto-zero level. A positive input takes vout below vmid.
let swing = v(xchannel.xdut.vout) - v(xchannel.vmid)
let plus_from = 6.05u
let plus_to = 5.5u + span
let minus_from = second + 6.05u
let minus_to = second + 5.5u + span
meas tran swing_plus min swing from=$&plus_from to=$&plus_to
meas tran swing_minus max swing from=$&minus_from to=$&minus_to
let swing_plus_mv = 1e3 * swing_plus
let swing_minus_mv = 1e3 * swing_minus

* ROW FIGURES
let flags_missed = 2 - flag_plus - flag_minus
print code_plus code_after_plus code_minus code_after_minus
print swing_plus_mv swing_minus_mv flags_missed
rusage all
.endc
.end
