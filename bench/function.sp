Tabrel function: -150, 0 and +150 nA, G=1, OSR=64, trim at mid-scale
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

* CHANNELS, EACH FROM THE RESET STATE WITH ITS INPUT FLOWING
xminus avdd dvdd 0 we_minus vref_source vmid_source c2int c2rwe c2rp c2az c2up c2dn c2stb c2d tabrel_rig
xelectrode_minus we_minus ce randles iin=-150n
xzero avdd dvdd 0 we_zero vref_source vmid_source c1int c1rwe c1rp c1az c1up c1dn c1stb c1d tabrel_rig
xelectrode_zero we_zero ce randles iin=0
xplus avdd dvdd 0 we_plus vref_source vmid_source c0int c0rwe c0rp c0az c0up c0dn c0stb c0d tabrel_rig
xelectrode_plus we_plus ce randles iin=150n

* CONTROL IN ICARUS
aadc [clk rst_n rst_n rst_n
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo osr_high osr_high osr_high hi hi hi lo lo osr_high osr_high osr_high hi hi hi lo lo osr_high osr_high osr_high hi hi hi
+ lo lo lo c2d c1d c0d]
+ [dclk drst2 drst1 drst0
+ dg23 dg22 dg21 dg20 dg19 dg18 dg17 dg16 dg15 dg14 dg13 dg12 dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0
+ do23 do22 do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+ dsh2 dsh1 dsh0 dd2 dd1 dd0] tologic
actl [dclk drst2 drst1 drst0
+ dg23 dg22 dg21 dg20 dg19 dg18 dg17 dg16 dg15 dg14 dg13 dg12 dg11 dg10 dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0
+ do23 do22 do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+ dsh2 dsh1 dsh0 dd2 dd1 dd0]
+ [p2int p2rwe p2rp p2az p2up p2dn p2stb p1int p1rwe p1rp p1az p1up p1dn p1stb p0int p0rwe p0rp p0az p0up p0dn p0stb
+ k23 k22 k21 k20 k19 k18 k17 k16 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0
+ r2 r1 r0 o2 o1 o0] control
adac [p2int p2rwe p2rp p2az p2up p2dn p2stb p1int p1rwe p1rp p1az p1up p1dn p1stb p0int p0rwe p0rp p0az p0up p0dn p0stb]
+ [c2int c2rwe c2rp c2az c2up c2dn c2stb c1int c1rwe c1rp c1az c1up c1dn c1stb c0int c0rwe c0rp c0az c0up c0dn c0stb] toanalog
aout [k23 k22 k21 k20 k19 k18 k17 k16 k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 r2 r1 r0]
+ [a23 a22 a21 a20 a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 ready2 ready1 ready0] toanalog
.model tologic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bank3.vvp"] delay=100p
.model toanalog dac_bridge out_low=0 out_high={dvdd} out_undef=0 input_load=1f t_rise=200p t_fall=200p

.save v(dvdd) v(ready2) v(ready1) v(ready0) v(a23) v(a22) v(a21) v(a20) v(a19) v(a18) v(a17) v(a16)
+ v(a15) v(a14) v(a13) v(a12) v(a11) v(a10) v(a9) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
+ v(xzero.xdut.vout) v(we_zero) v(xplus.xdut.vout) v(xminus.xdut.vout)
+ i(vavdd) i(vdvdd)

.control
set wr_singlescale
tran 10n 42u
let threshold = 0.5*v(dvdd)
let code2 = 128*(a23 gt threshold)+64*(a22 gt threshold)+32*(a21 gt threshold)+16*(a20 gt threshold)+8*(a19 gt threshold)+4*(a18 gt threshold)+2*(a17 gt threshold)+(a16 gt threshold)
let code1 = 128*(a15 gt threshold)+64*(a14 gt threshold)+32*(a13 gt threshold)+16*(a12 gt threshold)+8*(a11 gt threshold)+4*(a10 gt threshold)+2*(a9 gt threshold)+(a8 gt threshold)
let code0 = 128*(a7 gt threshold)+64*(a6 gt threshold)+32*(a5 gt threshold)+16*(a4 gt threshold)+8*(a3 gt threshold)+4*(a2 gt threshold)+2*(a1 gt threshold)+(a0 gt threshold)
meas tran ready_minus_1 when v(ready2)=0.6 rise=1
meas tran ready_minus_2 when v(ready2)=0.6 rise=2
meas tran ready_zero_1 when v(ready1)=0.6 rise=1
meas tran ready_zero_2 when v(ready1)=0.6 rise=2
meas tran ready_plus_1 when v(ready0)=0.6 rise=1
meas tran ready_plus_2 when v(ready0)=0.6 rise=2
let at_minus_1 = ready_minus_1 + 100n
let at_minus_2 = ready_minus_2 + 100n
let at_zero_1 = ready_zero_1 + 100n
let at_zero_2 = ready_zero_2 + 100n
let at_plus_1 = ready_plus_1 + 100n
let at_plus_2 = ready_plus_2 + 100n
meas tran code_minus_first find code2 at=$&at_minus_1
meas tran code_minus find code2 at=$&at_minus_2
meas tran code_zero_first find code1 at=$&at_zero_1
meas tran code_zero find code1 at=$&at_zero_2
meas tran code_plus_first find code0 at=$&at_plus_1
meas tran code_plus find code0 at=$&at_plus_2
echo "minus_first 1 8 -150 $&code_minus_first" > codes.txt
echo "zero_first 1 8 0 $&code_zero_first" >> codes.txt
echo "plus_first 1 8 150 $&code_plus_first" >> codes.txt
echo "minus 1 64 -150 $&code_minus" >> codes.txt
echo "zero 1 64 0 $&code_zero" >> codes.txt
echo "plus 1 64 150 $&code_plus" >> codes.txt
.endc
.end
