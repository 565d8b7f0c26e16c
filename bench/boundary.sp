Tabrel conversion boundaries: WE against vref at G=1, OSR=4, back to back
.include single.spice

* SEQUENCE
vrst rst_n 0 pwl(0 0 2.1u 0 2.101u {dvdd})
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
vosr7 osr7 0 0
vosr6 osr6 0 0
vosr5 osr5 0 0
vosr4 osr4 0 0
vosr3 osr3 0 0
vosr2 osr2 0 0
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(we) v(solution) v(xchannel.vref) v(int_c) v(xchannel.xdut.int) v(xchannel.xdut.intb) v(xchannel.xdut.rstwe)
+ v(xchannel.xdut.rstweb) v(xchannel.xdut.rstp) v(xchannel.xdut.rstpb) v(xchannel.xdut.az) v(xchannel.xdut.azb)
+ v(xchannel.xdut.up) v(xchannel.xdut.upb) v(xchannel.xdut.dn) v(xchannel.xdut.dnb) v(xchannel.xdut.vout)

.control
tran 10n 14u 0 10n
let we_error = v(we) - v(xchannel.vref)
meas tran we_low min we_error from=2.5u to=14u
meas tran we_high max we_error from=2.5u to=14u
let we_dip_mv = -1e3*we_low
let we_rise_mv = 1e3*we_high
print we_dip_mv we_rise_mv

* DOUBLE LAYER
* Edges of a few ns drop across Rs, while the electrode's own potential is the voltage
* across Cdl.
let across_cdl = v(we) - v(solution)
meas tran cdl_low min across_cdl from=2.5u to=14u
meas tran cdl_high max across_cdl from=2.5u to=14u
let cdl_excursion_mv = 1e3*(abs(cdl_low) + (abs(cdl_high) - abs(cdl_low))*(abs(cdl_high) gt abs(cdl_low)))
print cdl_excursion_mv
wrdata boundary.txt we_error v(xchannel.xdut.int) v(xchannel.xdut.intb) v(xchannel.xdut.rstwe) v(xchannel.xdut.rstweb) v(xchannel.xdut.rstp) v(xchannel.xdut.az) v(xchannel.xdut.azb) v(xchannel.xdut.up) v(xchannel.xdut.dn) v(xchannel.xdut.vout)
.endc
.end
