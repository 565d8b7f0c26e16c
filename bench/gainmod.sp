Tabrel gain modulation: G=4 at 37.5 nA against G=1 at 150 nA, OSR=64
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
* OSR 8 for the first conversion, 64 from the second on
vosr osr_high 0 pwl(0 0 7u 0 7.001u {dvdd})

* CHANNELS
xgain4 avdd dvdd 0 we_gain4 vref_source vmid_source c1int c1rwe c1rp c1az c1up c1dn c1stb c1d tabrel_rig
xelectrode_gain4 we_gain4 ce randles iin=37.5n
xgain1 avdd dvdd 0 we_gain1 vref_source vmid_source c0int c0rwe c0rp c0az c0up c0dn c0stb c0d tabrel_rig
xelectrode_gain1 we_gain1 ce randles iin=150n

* CONTROL IN ICARUS
aadc [clk rst_n rst_n
+ lo lo lo lo lo lo hi hi lo lo lo lo lo lo lo lo
+ lo lo osr_high osr_high osr_high hi hi hi lo lo osr_high osr_high osr_high hi hi hi
+ lo lo c1d c0d]
+ [dclk drst1 drst0
+ dg15 dg14 dg13 dg12 dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0
+ do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+ dsh1 dsh0 dd1 dd0] tologic
actl [dclk drst1 drst0
+ dg15 dg14 dg13 dg12 dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0
+ do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+ dsh1 dsh0 dd1 dd0]
+ [p1int p1rwe p1rp p1az p1up p1dn p1stb p0int p0rwe p0rp p0az p0up p0dn p0stb
+ k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 r1 r0 o1 o0] control
adac [p1int p1rwe p1rp p1az p1up p1dn p1stb p0int p0rwe p0rp p0az p0up p0dn p0stb]
+ [c1int c1rwe c1rp c1az c1up c1dn c1stb c0int c0rwe c0rp c0az c0up c0dn c0stb] toanalog
aout [k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 r1 r0]
+ [a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 ready1 ready0] toanalog
.model tologic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bank2.vvp"] delay=100p
.model toanalog dac_bridge out_low=0 out_high={dvdd} out_undef=0 input_load=1f t_rise=200p t_fall=200p

.save v(dvdd) v(ready1) v(ready0) v(a15) v(a14) v(a13) v(a12) v(a11) v(a10) v(a9) v(a8)
+ v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)

.control
tran 10n 151u
let threshold = 0.5*v(dvdd)
let code1 = 128*(a15 gt threshold)+64*(a14 gt threshold)+32*(a13 gt threshold)+16*(a12 gt threshold)+8*(a11 gt threshold)+4*(a10 gt threshold)+2*(a9 gt threshold)+(a8 gt threshold)
let code0 = 128*(a7 gt threshold)+64*(a6 gt threshold)+32*(a5 gt threshold)+16*(a4 gt threshold)+8*(a3 gt threshold)+4*(a2 gt threshold)+2*(a1 gt threshold)+(a0 gt threshold)
meas tran ready_gain4_2 when v(ready1)=0.6 rise=2
meas tran ready_gain1_2 when v(ready0)=0.6 rise=2
let at_gain4 = ready_gain4_2 + 100n
let at_gain1 = ready_gain1_2 + 100n
meas tran code_gain4 find code1 at=$&at_gain4
meas tran code_gain1 find code0 at=$&at_gain1
echo "gain4 4 64 37.5 $&code_gain4" > codes.txt
echo "gain1 1 64 150 $&code_gain1" >> codes.txt
.endc
.end
