Tabrel swing: largest in-range excursion of vout with the slowest electrode, G=1, OSR=16
.include single.spice
.param electrode_cdl=300p electrode_rs=30k

* SEQUENCE
* One release from reset, then +200, -200 and +200 nA back to back, each input changed 100 ns
* into the reset period of its conversion. Full scale both ways after the other end is the
* largest swing that a conversion inside the range can take.
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
ifaradaic solution we pwl(0 200n 13.6u 200n 13.601u -200n 21.6u -200n 21.601u 200n)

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
vosr3 osr3 0 {dvdd}
vosr2 osr2 0 {dvdd}
vosr1 osr1 0 {dvdd}
vosr0 osr0 0 {dvdd}
vshunt shunt 0 0

.save v(dvdd) v(ready) v(ovr) v(over_c) v(xchannel.xdut.vout) v(xchannel.vmid)

.control
tran 10n 30.7u
meas tran vdvdd find v(dvdd) at=1u
let threshold = 0.5 * vdvdd
let swing = v(xchannel.xdut.vout) - v(xchannel.vmid)

* EXCURSION WHILE INTEGRATING
* The integrate switch is closed from 6.0, 14.0 and 22.0 us to the ends at 13.5, 21.5 and 29.5 us.
meas tran high_1 max swing from=6.05u to=13.5u
meas tran low_1 min swing from=6.05u to=13.5u
meas tran high_2 max swing from=14.05u to=21.5u
meas tran low_2 min swing from=14.05u to=21.5u
meas tran high_3 max swing from=22.05u to=29.5u
meas tran low_3 min swing from=22.05u to=29.5u
let swing_high_mv = 1e3 * high_1
let swing_low_mv = 1e3 * low_1
if high_2 gt high_1
  let swing_high_mv = 1e3 * high_2
end
if high_3 gt swing_high_mv / 1e3
  let swing_high_mv = 1e3 * high_3
end
if low_2 lt low_1
  let swing_low_mv = 1e3 * low_2
end
if low_3 lt swing_low_mv / 1e3
  let swing_low_mv = 1e3 * low_3
end
print swing_high_mv swing_low_mv

* DETECTOR AND FLAG
meas tran over_max max v(over_c) from=5.2u to=29.5u
let trips = over_max gt threshold
meas tran ready_1 when v(ready)=$&threshold rise=1
meas tran ready_2 when v(ready)=$&threshold rise=2
meas tran ready_3 when v(ready)=$&threshold rise=3
let at_1 = ready_1 + 100n
let at_2 = ready_2 + 100n
let at_3 = ready_3 + 100n
meas tran flag_1 find v(ovr) at=$&at_1
meas tran flag_2 find v(ovr) at=$&at_2
meas tran flag_3 find v(ovr) at=$&at_3
let flags = (flag_1 gt threshold) + (flag_2 gt threshold) + (flag_3 gt threshold)
print trips flags
rusage all
.endc
.end
