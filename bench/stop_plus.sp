Tabrel decision at a former stop: +240 nA then 0 nA twice, G=1, OSR=64
.include single.spice

* SEQUENCE
* 5 us of reset, one OSR=4 conversion and one OSR=64 conversion at +240 nA, then two at 0 nA.
* The input steps at a rise of ready, so that the deck holds whichever edge publishes the code.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd})
.param input_0=240n input_1=240n input_2=0 input_3=0
.include steps.spice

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
set tstop = 106u
tran 10n $tstop
rusage all
let stop_us = 1e6*time[length(time)-1]
let stops = time[length(time)-1] lt 0.999*$tstop
echo "stops = $&stops"
print stop_us
if stops = 0
  let threshold = 0.5*v(dvdd)
  let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
  + +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)
  foreach k 1 2 3 4
    meas tran ready_at when v(ready)=0.6 rise=$k
    let at = ready_at + 100n
    meas tran read find code at=$&at
    echo "code_$k = $&read"
  end
end
.endc
.end
