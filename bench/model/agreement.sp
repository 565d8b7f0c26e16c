Tabrel conversions for the model agreement, G=1, OSR=64, five inputs back to back
.include ../single.spice

* SEQUENCE
* From 5 us of reset with -150 nA flowing, the channel converts once at OSR=4 and then five
* times at OSR=64, back to back, at -150, -75, 0, +75 and +150 nA. Each input takes over on
* the clock edge that ends the conversion before it and starts its reset (7.5 us, then every
* 32 us), as the model bench does.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd})
ifaradaic solution we pwl(0 -150n 39.5u -150n 39.51u -75n 71.5u -75n 71.51u 0 103.5u 0 103.51u 75n
+ 135.5u 75n 135.51u 150n)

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

* The DAC's two shunt switches carry +Iref and -Iref while the channel is held in reset.
* tabrel.trim finds those devices in the netlist and puts their current probes in place of
* PLUS_SHUNT_CURRENT and MINUS_SHUNT_CURRENT.
.save v(dvdd) v(ready) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ PLUS_SHUNT_CURRENT MINUS_SHUNT_CURRENT

.control
tran 10n 168.8u
let threshold = 0.5*v(dvdd)
let code = 128*(code7 gt threshold)+64*(code6 gt threshold)+32*(code5 gt threshold)+16*(code4 gt threshold)
+ +8*(code3 gt threshold)+4*(code2 gt threshold)+2*(code1 gt threshold)+(code0 gt threshold)

* CODES
* Conversion 0 is the OSR=4 one; conversions 1 to 5 hold the five inputs.
foreach conversion 0 1 2 3 4 5
  let rise = $conversion + 1
  meas tran ready_at when v(ready)=0.6 rise=$&rise
  let at = ready_at + 100n
  meas tran code_now find code at=$&at
  echo "code_$conversion = $&code_now"
end

* DAC CURRENTS IN RESET
meas tran iplus_a find PLUS_SHUNT_CURRENT at=4.9u
meas tran iminus_a find MINUS_SHUNT_CURRENT at=4.9u
let iplus_na = 1e9*abs(iplus_a)
let iminus_na = 1e9*abs(iminus_a)
print iplus_na iminus_na
.endc
.end
