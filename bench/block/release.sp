tabrel_dac block testbench, auto-zero release
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* REFERENCES
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references

* HELD NODES
* we and vout are held through 100 Ohm, vout at the amplifier's trip point.
* x stands for the low-impedance source of the amplifier's cascode.
vwe we_source 0 1.5
rwe we_source we 100
vvout vout_source 0 0.55
rvout vout_source vout 100
vx x_source 0 1.0
rx x_source x 100

* AUTO-ZERO DRIVE
* az_ni is low while az is closed. az starts closed so that the operating point
* has a defined gate, opens at 20 ns, closes at 50 ns and opens for good at 300 ns.
vaz az_source 0 pwl(0 0 20n 0 21n {dvdd} 50n {dvdd} 51n 0 300n 0 301n {dvdd})
raz az_source az_c 100
xbaz az_ni az_c dvdd 0 sg13g2_buf_2

* SWITCH DRIVERS
* The clock driver's schematic is the source of the az and azb edges, as the channel has
* them; it is not the block under test here. The other inputs stay at their reset levels,
* so the WE reset is closed and both sources are steered to the shunt.
xclkdrv avdd dvdd 0 0 0 0 az_ni 0 0 0
+ int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* TRIM CODES, 32 ON BOTH ARRAYS
vhi hi 0 {vdd}
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb
+ 0 0 0 0 0 hi 0 0 0 0 0 hi x vout g az azb tabrel_dac

* GATE CAPACITANCE PROBE
* A known 10 fC is put on g well after the release, and the step it makes
* gives the capacitance that turns the residual voltage into charge.
iprobe 0 g pwl(0 0 700n 0 701n 100n 800n 100n 801n 0)

.save v(g) v(vout) v(az) v(azb)

.control
tran 0.5n 1.2u 0 1n
meas tran v_release find v(g) at=650n
meas tran v_hold find v(vout) at=650n
meas tran v_probe find v(g) at=1.1u
let c_gate = 10f/(v_probe - v_release)
let release_fc = 1e15*c_gate*(v_release - v_hold)
let c_gate_ff = 1e15*c_gate
echo "c_gate_ff = $&c_gate_ff"
echo "release_fc = $&release_fc"
.endc
.end
