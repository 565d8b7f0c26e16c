Tabrel electrode: code at +150 nA, G=1, OSR=64, with the electrode's Rs and Cdl set per run
.include single.spice
.param electrode_rs={case_rs} electrode_cdl={case_cdl}

* SEQUENCE
* From 5 us of reset the channel converts once at OSR=4 and then at OSR=64, which counts.
* Run it with --at case_rs=...,case_cdl=..., which have no defaults.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd})
ifaradaic solution we dc 150n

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

.control
tran 10n 40.8u
let threshold = 0.5*v(dvdd)
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
meas tran ready_measured when v(ready)=0.6 rise=2
let at_measured = ready_measured + 100n
meas tran code_plus find code at=$&at_measured
echo "plus 1 64 150 $&code_plus" > codes.txt
.endc
.end
