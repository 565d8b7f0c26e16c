Tabrel conversion at a chosen input, G and OSR, twice after a short one
.include single.spice

* SETTINGS OF THE RUN
* Run with --at conversion_input=...,conversion_gain=...,conversion_osr=...; the electrode
* and vref take single.spice's parameters (electrode_rs, electrode_cdl, vref_level).
.param conversion_input=-190n conversion_gain=1 conversion_osr=16 first_osr=4
.param first_span={0.5u*conversion_gain*first_osr}
.param span={0.5u*conversion_gain*conversion_osr}
.param first_code={first_osr-1} code_osr={conversion_osr-1} code_gain={conversion_gain-1}

* SEQUENCE
* The input flows through 5 us of reset, then the channel converts once at first_osr and
* twice at conversion_osr. The OSR pins change halfway through the short conversion.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vlong long 0 pwl(0 0 {5.5u+first_span/2} 0 {5.501u+first_span/2} {dvdd})
ifaradaic solution we dc {conversion_input}

* SETTINGS
vgain7 gain7 0 {dvdd*(floor(code_gain/128)-2*floor(code_gain/256))}
vgain6 gain6 0 {dvdd*(floor(code_gain/64)-2*floor(code_gain/128))}
vgain5 gain5 0 {dvdd*(floor(code_gain/32)-2*floor(code_gain/64))}
vgain4 gain4 0 {dvdd*(floor(code_gain/16)-2*floor(code_gain/32))}
vgain3 gain3 0 {dvdd*(floor(code_gain/8)-2*floor(code_gain/16))}
vgain2 gain2 0 {dvdd*(floor(code_gain/4)-2*floor(code_gain/8))}
vgain1 gain1 0 {dvdd*(floor(code_gain/2)-2*floor(code_gain/4))}
vgain0 gain0 0 {dvdd*(code_gain-2*floor(code_gain/2))}
bosr7 osr7 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/128)-2*floor(code_osr/256) : floor(first_code/128)-2*floor(first_code/256))}
bosr6 osr6 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/64)-2*floor(code_osr/128) : floor(first_code/64)-2*floor(first_code/128))}
bosr5 osr5 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/32)-2*floor(code_osr/64) : floor(first_code/32)-2*floor(first_code/64))}
bosr4 osr4 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/16)-2*floor(code_osr/32) : floor(first_code/16)-2*floor(first_code/32))}
bosr3 osr3 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/8)-2*floor(code_osr/16) : floor(first_code/8)-2*floor(first_code/16))}
bosr2 osr2 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/4)-2*floor(code_osr/8) : floor(first_code/4)-2*floor(first_code/8))}
bosr1 osr1 0 v={dvdd*(v(long) > dvdd/2 ? floor(code_osr/2)-2*floor(code_osr/4) : floor(first_code/2)-2*floor(first_code/4))}
bosr0 osr0 0 v={dvdd*(v(long) > dvdd/2 ? code_osr-2*floor(code_osr/2) : first_code-2*floor(first_code/2))}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(xchannel.xdut.xintegrator.p) v(xchannel.vmid)

.csparam stop_time={5.5u+first_span+2*span+1.2u}
.csparam input={conversion_input}
.csparam osr={conversion_osr}
.csparam gain={conversion_gain}

.control
tran 10n $&stop_time
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5*vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF BOTH CONVERSIONS
meas tran ready_2 when v(ready)=$&threshold rise=2
meas tran ready_3 when v(ready)=$&threshold rise=3
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
meas tran code_first find code at=$&at_2
meas tran flag_first find flag at=$&at_2
meas tran code_second find code at=$&at_3
meas tran flag_second find flag at=$&at_3
let ideal = (osr-1)/2*(1 + gain*input/200n)

* SWING WHILE INTEGRATING
* C1's plate follows vout while integrating and sits on vmid through every reset, so it
* shows the swing without the auto-zero level.
let swing = v(xchannel.xdut.xintegrator.p) - v(xchannel.vmid)
meas tran swing_high max swing from=5.5u to=$&stop_time
meas tran swing_low min swing from=5.5u to=$&stop_time
let swing_high_mv = 1e3*swing_high
let swing_low_mv = 1e3*swing_low

print code_first flag_first code_second flag_second ideal swing_high_mv swing_low_mv
.endc
.end
