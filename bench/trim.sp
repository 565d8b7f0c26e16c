Tabrel conversion at the trim condition, G=1, OSR=256
.include single.spice
.param iin=0

* SEQUENCE
* From 5 us of reset with the input flowing, the channel converts once at OSR=4 and then at
* OSR=256, which is the conversion that counts.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd})
ifaradaic solution we dc {iin}

* SETTINGS
vgain7 gain7 0 0
vgain6 gain6 0 0
vgain5 gain5 0 0
vgain4 gain4 0 0
vgain3 gain3 0 0
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
vosr7 osr7 osr_long 0
vosr6 osr6 osr_long 0
vosr5 osr5 osr_long 0
vosr4 osr4 osr_long 0
vosr3 osr3 osr_long 0
vosr2 osr2 osr_long 0
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

* C1 OF THE CORNER
* A copy of C1's capacitor on a 1 V/us ramp gives its value at the corner's cap section.
vcalibrate calibrate 0 pwl(0 0 1u 1)
xcalibrate calibrate 0 cap_cmim w=25.77u l=25.77u

* The DAC's two shunt switches carry +Iref and -Iref while the channel is held in reset.
* tabrel.trim finds those devices in the netlist and puts their current probes in place of
* PLUS_SHUNT_CURRENT and MINUS_SHUNT_CURRENT.
.save v(dvdd) v(ready) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(int_c) v(d_c) v(we) v(solution) v(xchannel.xdut.xintegrator.p) i(vcalibrate)
+ PLUS_SHUNT_CURRENT MINUS_SHUNT_CURRENT

.control
* The step is held to 50 ns between the clock edges. On the zero-input conversion at tt this
* took 8.5% less analysis time than 10 ns and moved the fine code by 0.01 codes against a
* run held to 5 ns, where 10 and 20 ns moved it by 0.0004 (doc/cpu_time.rst).
tran 10n 136.8u 0 50n
let threshold = 0.5*v(dvdd)
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
meas tran ready_first when v(ready)=0.6 rise=1
meas tran ready_measured when v(ready)=0.6 rise=2
let at_first = ready_first + 100n
let at_measured = ready_measured + 100n
meas tran code_first find code at=$&at_first
meas tran code_measured find code at=$&at_measured

* DAC CURRENTS IN RESET
meas tran iplus_a find PLUS_SHUNT_CURRENT at=4.9u
meas tran iminus_a find MINUS_SHUNT_CURRENT at=4.9u
let iplus_na = 1e9*abs(iplus_a)
let iminus_na = 1e9*abs(iminus_a)
print iplus_na iminus_na

* RESIDUE
* Charge that entered we over the integration window and was not yet balanced by a DAC
* pulse, on C1 and on the double layer, in codes of 200 fC.
meas tran release when v(int_c)=0.6 rise=2
meas tran finish when v(int_c)=0.6 fall=2
let before = release - 5n
let last = finish - 5n
let across_c1 = v(we) - v(xchannel.xdut.xintegrator.p)
let across_cdl = v(we) - v(solution)
meas tran c1_start find across_c1 at=$&before
meas tran c1_end find across_c1 at=$&last
meas tran cdl_start find across_cdl at=$&before
meas tran cdl_end find across_cdl at=$&last
meas tran decision_end find v(d_c) at=$&last
meas tran calibrate_current avg i(vcalibrate) from=0.2u to=0.8u
let c1 = -calibrate_current/1e6
let residue_codes = (c1*(c1_end - c1_start) + 100p*(cdl_end - cdl_start))/200f
meas tran dvdd_level find v(dvdd) at=4.9u
let last_decision = decision_end gt 0.5*dvdd_level
print residue_codes last_decision
.endc
.end
