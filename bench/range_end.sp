Tabrel negative end of the range: one input at G=1, OSR=4, then OSR=16 and OSR=64
.include single.spice

* INPUT
* The rows take -200, -190 and -180 nA through the row's own list of inputs.
.param range_input=-200n

* SEQUENCE
* The input flows through a reset of 5 us (WE on vref), then the channel converts at OSR=4,
* OSR=16 and OSR=64 back to back, so that each conversion that counts follows another at the
* same input. OSR is stepped during the conversion before the one that takes it.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr_mid osr_mid 0 pwl(0 0 6.5u 0 6.501u {dvdd})
vosr_long osr_long 0 pwl(0 0 10u 0 10.001u {dvdd})
ifaradaic solution we dc {range_input}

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
vosr5 osr5 osr_long 0
vosr4 osr4 osr_long 0
vosr3 osr3 osr_mid 0
vosr2 osr2 osr_mid 0
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(xchannel.xdut.vout) v(xchannel.vmid) v(we) v(xchannel.vref)

.csparam input={range_input}

.control
tran 10n 49u
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5*vdvdd
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold

* CODE AND FLAG OF EACH CONVERSION
meas tran ready_1 when v(ready)=$&threshold rise=1
meas tran ready_2 when v(ready)=$&threshold rise=2
meas tran ready_3 when v(ready)=$&threshold rise=3
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
meas tran code_16 find code at=$&at_2
meas tran flag_16 find flag at=$&at_2
meas tran code_64 find code at=$&at_3
meas tran flag_64 find flag at=$&at_3

* ERRORS AGAINST THE IDEAL CODE
let ideal_16 = 7.5*(1 + input/200n)
let ideal_64 = 31.5*(1 + input/200n)
let error_16 = code_16 - ideal_16
let error_64 = code_64 - ideal_64
let error_codes = error_16
if abs(error_64) > abs(error_16)
  let error_codes = error_64
end
let flags = flag_16 + flag_64

* PEAK OF VOUT ABOVE VMID WHILE INTEGRATING
* The OSR=16 conversion integrates from 8 to 15.5 us and the OSR=64 one from 16 to 47.5 us;
* the first 50 ns of each leave out the step from the auto-zero level.
let swing = v(xchannel.xdut.vout) - v(xchannel.vmid)
meas tran peak_16 max swing from=8.05u to=15.5u
meas tran peak_64 max swing from=16.05u to=47.5u
let peak_16_mv = 1e3*peak_16
let peak_64_mv = 1e3*peak_64

* WE AGAINST VREF
let we_error = v(we) - v(xchannel.vref)
meas tran we_low min we_error from=7.5u to=47.5u
let we_dip_mv = -1e3*we_low

print code_16 code_64 ideal_16 ideal_64 peak_16_mv peak_64_mv we_dip_mv
print flags error_codes
rusage all
.endc
.end
