Tabrel function: -150, 0 and +150 nA, G=1, OSR=64, trim at mid-scale
.include single.spice

* SEQUENCE
* Each input starts from 5 us of reset, converts once at OSR=4 and then at OSR=64, which is
* the conversion that counts. The input changes while the channel is held in reset.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd} 40.85u {dvdd} 40.851u 0 46.1u 0 46.101u {dvdd}
+ 81.85u {dvdd} 81.851u 0 87.1u 0 87.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd} 40.85u {dvdd} 40.851u 0 47.5u 0 47.501u {dvdd}
+ 81.85u {dvdd} 81.851u 0 88.5u 0 88.501u {dvdd})
ifaradaic solution we pwl(0 -150n 40.85u -150n 40.851u 0 81.85u 0 81.851u 150n)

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
vosr3 osr3 osr_long 0
vosr2 osr2 osr_long 0
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xchannel.xdut.vout) v(we) v(xchannel.vref)

.control
tran 10n 122.8u
let threshold = 0.5*v(dvdd)
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
meas tran ready_1 when v(ready)=0.6 rise=1
meas tran ready_2 when v(ready)=0.6 rise=2
meas tran ready_3 when v(ready)=0.6 rise=3
meas tran ready_4 when v(ready)=0.6 rise=4
meas tran ready_5 when v(ready)=0.6 rise=5
meas tran ready_6 when v(ready)=0.6 rise=6
let at_1 = ready_1 + 100n
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
let at_4 = ready_4 + 100n
let at_5 = ready_5 + 100n
let at_6 = ready_6 + 100n
meas tran code_minus_first find code at=$&at_1
meas tran code_minus find code at=$&at_2
meas tran code_zero_first find code at=$&at_3
meas tran code_zero find code at=$&at_4
meas tran code_plus_first find code at=$&at_5
meas tran code_plus find code at=$&at_6

* WE AGAINST VREF
* Largest excursions from the first release on, most of them at conversion boundaries.
let we_error = v(we) - v(xchannel.vref)
meas tran we_low min we_error from=5u to=122.8u
meas tran we_high max we_error from=5u to=122.8u
let we_dip_mv = -1e3*we_low
let we_rise_mv = 1e3*we_high
print we_dip_mv we_rise_mv

echo "minus 1 64 -150 $&code_minus" > codes.txt
echo "zero 1 64 0 $&code_zero" >> codes.txt
echo "plus 1 64 150 $&code_plus" >> codes.txt
.endc
.end
