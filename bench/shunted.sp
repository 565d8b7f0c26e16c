Tabrel untrimmable offset: shunt mode, zero input, G=1, OSR=256
.include rig.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 1.5
vvmid vmid_source 0 1.65
vce ce 0 1.5

* CLOCK, RESET AND SETTINGS
vclk clk 0 pulse(0 {dvdd} 0 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 5.1u 0 5.101u {dvdd})
vhi hi 0 {dvdd}
vlo lo 0 0
* OSR 8 for the first conversion, 256 from the second on
vosr osr_high 0 pwl(0 0 7u 0 7.001u {dvdd})

* CHANNEL
xshunted avdd dvdd 0 we_shunted vref_source vmid_source c0int c0rwe c0rp c0az c0up c0dn c0stb c0d tabrel_rig
xelectrode_shunted we_shunted ce randles iin=0

* CONTROL IN ICARUS
aadc [clk rst_n lo lo lo lo lo lo lo lo
+ osr_high osr_high osr_high osr_high osr_high hi hi hi hi c0d]
+ [dclk drst0 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 do7 do6 do5 do4 do3 do2 do1 do0 dsh0 dd0] tologic
actl [dclk drst0 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 do7 do6 do5 do4 do3 do2 do1 do0 dsh0 dd0]
+ [p0int p0rwe p0rp p0az p0up p0dn p0stb k7 k6 k5 k4 k3 k2 k1 k0 r0 o0] control
adac [p0int p0rwe p0rp p0az p0up p0dn p0stb] [c0int c0rwe c0rp c0az c0up c0dn c0stb] toanalog
aout [r0] [ready0] toanalog
.model tologic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bank1.vvp"] delay=100p
.model toanalog dac_bridge out_low=0 out_high={dvdd} out_undef=0 input_load=1f t_rise=200p t_fall=200p

.save v(ready0) v(c0int) v(xshunted.xdut.vout) v(xshunted.vmid) v(we_shunted)

.control
tran 10n 138u
* the second conversion's integration window, from its reset release to its end
meas tran ready_1 when v(ready0)=0.6 rise=1
meas tran release when v(c0int)=0.6 rise=2
meas tran finish when v(c0int)=0.6 fall=2
let before = release - 5n
let last = finish - 5n
meas tran vmid_start find v(xshunted.vmid) at=$&before
meas tran vout_end find v(xshunted.xdut.vout) at=$&last
let window_us = (finish - release)*1e6
let offset_na = -1e-12*(vout_end - vmid_start)/(finish - release)*1e9
print window_us offset_na
.endc
.end
