Tabrel cost probe: +150 nA, G=1, 5 us of reset and 40 cycles
.include single.spice

* SEQUENCE
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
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
vosr5 osr5 0 {dvdd}
vosr4 osr4 0 {dvdd}
vosr3 osr3 0 {dvdd}
vosr2 osr2 0 {dvdd}
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(xchannel.xdut.vout) v(we)

.control
tran 10n 25u
rusage all
meas tran vout_end find v(xchannel.xdut.vout) at=25u
.endc
.end
