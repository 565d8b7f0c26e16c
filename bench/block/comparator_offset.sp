tabrel_comparator block testbench, input offset
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../references.spice
.include comparator_rig.spice

* MID-RAIL REFERENCE
vmidsrc vmidref 0 1.65

* INPUT
* vin ramps from 30 mV below vmid to 30 mV above it, 1.5 mV a strobe period, so that
* the first decision of 0 (vin above the threshold) gives the offset to 0.75 mV.
voff vin_source vmidref pwl(0 -30m 0.5u -30m 20.5u 30m)
* vin reaches the comparator through 1 kohm, as the references do, not from the ideal source
rvin vin_source vin 1k

* STROBE
vstb stbs 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vstbb stbbs 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
rstb stbs stb 100
rstbb stbbs stbb 100

xdut avdd dvdd 0 vin vmid ib stb stbb d tabrel_comparator

* LOAD
xload dout d dvdd 0 sg13g2_buf_1

.save v(d) v(stb) v(vin) v(vmid) v(dvdd)
.control
* Steps of at most 5 ns: the strobe's edges and the latch set their own steps, and 1 ns
* gave the same offset at twice the time (doc/cpu_time.rst).
tran 0.2n 21u 0 5n
meas tran vdvdd find v(dvdd) at=1u
let halfd = vdvdd / 2
* the first fall of d, and the last strobe rising edge before it
meas tran t_flip when v(d)=$&halfd fall=1 td=0.6u
let k = floor((t_flip - 250n) / 500n)
let t_strobe = 250n + k * 500n
meas tran v_in find v(vin) at=$&t_strobe
meas tran v_ref find v(vmid) at=$&t_strobe
let offset_mv = 1e3 * (v_in - v_ref)
print offset_mv
.endc
.end
