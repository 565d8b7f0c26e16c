Tabrel conversion history: input step and overload at G=1, OSR=64
.include single.spice

* SEQUENCE
* Conversions of 32 us start at 5.5 us and every 32 us after. The input changes 50 ns
* before a conversion starts: -150 nA, then +150 nA twice, +300 nA once, then +150 nA
* three times.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
ifaradaic solution we pwl(0 -150n 37.45u -150n 37.451u 150n 101.45u 150n 101.451u 300n
+ 133.45u 300n 133.451u 150n)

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
vosr5 osr5 0 {dvdd}
vosr4 osr4 0 {dvdd}
vosr3 osr3 0 {dvdd}
vosr2 osr2 0 {dvdd}
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(we) v(solution) v(xchannel.vref) v(xchannel.xdut.vout)

.control
tran 10n 231u
let threshold = 0.5*v(dvdd)
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
let flag = v(ovr) gt threshold
meas tran ready_1 when v(ready)=0.6 rise=1
meas tran ready_2 when v(ready)=0.6 rise=2
meas tran ready_3 when v(ready)=0.6 rise=3
meas tran ready_4 when v(ready)=0.6 rise=4
meas tran ready_5 when v(ready)=0.6 rise=5
meas tran ready_6 when v(ready)=0.6 rise=6
meas tran ready_7 when v(ready)=0.6 rise=7
let at_1 = ready_1 + 100n
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
let at_4 = ready_4 + 100n
let at_5 = ready_5 + 100n
let at_6 = ready_6 + 100n
let at_7 = ready_7 + 100n
meas tran code_minus find code at=$&at_1
meas tran code_step find code at=$&at_2
meas tran code_settled find code at=$&at_3
meas tran code_overload find code at=$&at_4
meas tran code_after_1 find code at=$&at_5
meas tran code_after_2 find code at=$&at_6
meas tran code_after_3 find code at=$&at_7
meas tran ovr_overload find flag at=$&at_4
meas tran ovr_after_1 find flag at=$&at_5

* DOUBLE LAYER AND WE AT THE END OF THE OVERLOAD
let across_cdl = v(we) - v(solution)
let we_error = v(we) - v(xchannel.vref)
meas tran cdl_before find across_cdl at=101.4u
meas tran cdl_end find across_cdl at=133.4u
meas tran we_low min we_error from=101.6u to=133.4u
meas tran we_high max we_error from=101.6u to=133.4u
let overload_charge_pc = 1e12*100p*(cdl_end - cdl_before)
let overload_we_mv = 1e3*(abs(we_low) + (abs(we_high) - abs(we_low))*(abs(we_high) gt abs(we_low)))
let step_shift_codes = code_step - code_settled
let overload_shift_codes = code_after_1 - code_settled
let overload_shift_second_codes = code_after_2 - code_settled
print step_shift_codes overload_shift_codes overload_shift_second_codes overload_charge_pc overload_we_mv
.endc
.end
