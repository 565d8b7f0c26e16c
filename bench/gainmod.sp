Tabrel gain modulation: G=4 at 37.5 nA against G=1 at 150 nA, OSR=64
.include single.spice

* SEQUENCE
* G=1 at 150 nA first, then G=4 at 37.5 nA. Each starts from 5 us of reset, converts once at
* OSR=4 and then at OSR=64, which is the conversion that counts. Gain and input change while
* the channel is held in reset.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd} 40.85u {dvdd} 40.851u 0 46.1u 0 46.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd} 40.85u {dvdd} 40.851u 0 47.5u 0 47.501u {dvdd})
vgain gain_four 0 pwl(0 0 40.85u 0 40.851u {dvdd})
ifaradaic solution we pwl(0 150n 40.85u 150n 40.851u 37.5n)

* SETTINGS
vgain7 gain7 0 0
vgain6 gain6 0 0
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 gain_four 0
vgain0 gain0 gain_four 0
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
+ v(xchannel.xdut.vout) v(we)

.control
tran 10n 183.8u
let threshold = 0.5*v(dvdd)
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
meas tran ready_2 when v(ready)=0.6 rise=2
meas tran ready_4 when v(ready)=0.6 rise=4
let at_2 = ready_2 + 100n
let at_4 = ready_4 + 100n
meas tran code_gain1 find code at=$&at_2
meas tran code_gain4 find code at=$&at_4
echo "gain1 1 64 150 $&code_gain1" > codes.txt
echo "gain4 4 64 37.5 $&code_gain4" >> codes.txt
.endc
.end
