Tabrel untrimmable offset: shunt mode, zero input, G=1, OSR=256
.include single.spice

* SEQUENCE
* From 5 us of reset the channel converts once at OSR=4 and then at OSR=256, whose
* integration window counts.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vosr osr_long 0 pwl(0 0 6.5u 0 6.501u {dvdd})
ifaradaic solution we dc 0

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
vshunt shunt 0 {dvdd}

* C1 OF THE CORNER
* A copy of C1's capacitor on a 1 V/us ramp gives its value at the corner's cap section.
vcalibrate calibrate 0 pwl(0 0 1u 1)
xcalibrate calibrate 0 cap_cmim w=25.77u l=25.77u

.save i(vcalibrate) v(int_c) v(xchannel.xdut.vout) v(xchannel.vmid) v(we)

.control
tran 10n 136u
* the second conversion's integration window, from its reset release to its end
meas tran release when v(int_c)=0.6 rise=2
meas tran finish when v(int_c)=0.6 fall=2
let before = release - 5n
let last = finish - 5n
meas tran vmid_start find v(xchannel.vmid) at=$&before
meas tran vout_end find v(xchannel.xdut.vout) at=$&last
let window_us = (finish - release)*1e6
meas tran calibrate_current avg i(vcalibrate) from=0.2u to=0.8u
let c1_pf = -calibrate_current/1e6*1e12
let offset_na = -c1_pf*1e-12*(vout_end - vmid_start)/(finish - release)*1e9
print window_us c1_pf offset_na
.endc
.end
