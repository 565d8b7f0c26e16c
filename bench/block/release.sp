tabrel_dac block testbench, auto-zero release
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_comparator.spice
.include ../references.spice

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* REFERENCES
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references

* WE HELD, VOUT AND X FROM THE AMPLIFIER
* we is held through 100 Ohm. vout and x come from the integrator's own load and cascode,
* with the comparator and the wires on vout as in the channel, so that the auto-zero switch
* and its dummy see the amplifier's output impedance on their vout side.
vwe we_source 0 1.5
rwe we_source we 100
xbias avdd 0 vn ibamp ibcmp iref tabrel_bias
xintegrator avdd 0 we vmid vout ibamp x rstp rstpb int intb tabrel_integrator
xcomparator avdd dvdd 0 vout vmid ibcmp stb stbb d tabrel_comparator
cw_we we 0 15f $ wire, DAC core to integrator caps
cw_vout vout 0 10f $ wire, integrator to comparator
cw_bias ibamp 0 10f $ wire

* AUTO-ZERO DRIVE
* az_ni is low while az is closed. az starts closed so that the operating point
* has a defined gate, opens at 20 ns, closes at 50 ns and opens for good at 300 ns.
vaz az_source 0 pwl(0 0 20n 0 21n {dvdd} 50n {dvdd} 51n 0 300n 0 301n {dvdd})
raz az_source az_c 100
xbaz az_ni az_c dvdd 0 sg13g2_buf_2

* SWITCH DRIVERS
* The clock driver's schematic is the source of the az and azb edges, as the channel has
* them; it is not the block under test here. The other inputs stay at their reset levels,
* so the WE reset is closed, C1's plate is on vmid, int is open and both sources are
* steered to the shunt.
xclkdrv avdd dvdd 0 0 0 0 az_ni 0 0 0
+ int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* TRIM CODES, 32 ON BOTH ARRAYS
vhi hi 0 {vdd}
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb
+ 0 0 0 0 0 hi 0 0 0 0 0 hi x vout g az azb tabrel_dac

* GATE CAPACITANCE PROBE
* A known 10 fC is put on g in 1 ns, 100 ns after the release. Over the 4 ns read the
* amplifier moves vout by a few millivolts only, so the step gives the gate's own
* capacitance, not the switch overlap multiplied by the open-loop gain.
iprobe 0 g pwl(0 0 400n 0 400.1n 10u 401n 10u 401.1n 0)

.save v(g) v(vout) v(az) v(azb)

.control
* Once az opens the amplifier runs open loop and vout leaves the trip point, so the gate
* is read 20 ns after the edge, while vout is still within about 20 mV of it. The trip
* point is the gate's level at the end of auto-zero, where g and vout agree.
tran 0.1n 500n 0 0.2n
meas tran v_trip find v(g) at=295n
meas tran vout_trip find v(vout) at=295n
meas tran v_release find v(g) at=320n
meas tran v_later find v(g) at=340n
meas tran vout_release find v(vout) at=320n
meas tran v_before find v(g) at=396n
meas tran v_start find v(g) at=400n
meas tran v_probe find v(g) at=404n
meas tran vout_probe_start find v(vout) at=400n
meas tran vout_probe_end find v(vout) at=404n
* the drift of the 4 ns before the probe is taken off its step
let c_gate = 10f/(v_probe - 2*v_start + v_before)
let release_fc = 1e15*c_gate*(v_release - v_trip)
let c_gate_ff = 1e15*c_gate
let trip_error_mv = 1e3*(v_trip - vout_trip)
let vout_move_mv = 1e3*(vout_release - vout_trip)
let vout_probe_mv = 1e3*(vout_probe_end - vout_probe_start)
let drag_fc = 1e15*c_gate*(v_later - v_release)
echo "c_gate_ff = $&c_gate_ff"
echo "trip_error_mv = $&trip_error_mv"
echo "vout_trip = $&vout_trip"
echo "vout_move_mv = $&vout_move_mv"
echo "vout_probe_mv = $&vout_probe_mv"
echo "drag_fc = $&drag_fc"
echo "release_fc = $&release_fc"
.endc
.end
