tabrel_window block testbench, WE reset switch edges with and without the clamp latch
.include ../../spice/tabrel_window.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice
.include comparator_rig.spice

* CONVERSION EDGES
* rstwe_ni and int_i rise together at 2 us, as at the start of integration, and fall
* together at 6 us. Two clock drivers take the same inputs.
vmidsrc vmidref 0 1.65
vrw rw_source 0 pwl(0 0 2u 0 2.001u {dvdd} 6u {dvdd} 6.001u 0)
vin int_source 0 pwl(0 0 2u 0 2.001u {dvdd} 6u {dvdd} 6.001u 0)
rrw rw_source rstwe_ni 100
rin int_source int_i 100

* DIRECT, AS BEFORE THE LATCH
xdrv1 avdd dvdd 0 int_i rstwe_ni 0 0 0 0 0
+ int1 intb1 rstwe1 rstweb1 rstp1 rstpb1 az1 azb1 up1 upb1 dn1 dnb1 stb1 stbb1 tabrel_clkdrv
vwe1 wes1 0 1.5
rwe1 wes1 we1 100
xmnr1 we1 rstwe1 vref vss sg13_hv_nmos w=14u l=0.45u
xmpr1 we1 rstweb1 vref avdd sg13_hv_pmos w=36u l=0.4u
vss vss 0 0

* THROUGH THE WINDOW'S LATCH
xdrv2 avdd dvdd 0 int_i rstwe_ni 0 0 0 0 0
+ int2 intb2 rstwe_drive2 rstweb_drive2 rstp2 rstpb2 az2 azb2 up2 upb2 dn2 dnb2 stb2 stbb2 tabrel_clkdrv
xwindow avdd dvdd 0 vmid vmid vn iref int2 over2 rstwe_drive2 rstweb_drive2 rstwe2 rstweb2 tabrel_window
xload overo over2 dvdd 0 sg13g2_buf_1
vwe2 wes2 0 1.5
rwe2 wes2 we2 100
xmnr2 we2 rstwe2 vref vss sg13_hv_nmos w=14u l=0.45u
xmpr2 we2 rstweb2 vref avdd sg13_hv_pmos w=36u l=0.4u

.save v(rstwe1) v(rstweb1) v(int1) v(rstwe2) v(rstweb2) v(int2) i(vwe1) i(vwe2) v(avdd)
.control
tran 0.1n 8u 0 2n
let half = v(avdd)[0] / 2
let low = 0.1 * v(avdd)[0]
let high = 0.9 * v(avdd)[0]

* OPENING AT 2 US
meas tran n1_mid when v(rstwe1)=$&half fall=1 td=2u
meas tran n1_hi when v(rstwe1)=$&high fall=1 td=2u
meas tran n1_lo when v(rstwe1)=$&low fall=1 td=2u
meas tran p1_mid when v(rstweb1)=$&half rise=1 td=2u
meas tran p1_lo when v(rstweb1)=$&low rise=1 td=2u
meas tran p1_hi when v(rstweb1)=$&high rise=1 td=2u
meas tran i1_mid when v(int1)=$&half rise=1 td=2u
meas tran n2_mid when v(rstwe2)=$&half fall=1 td=2u
meas tran n2_hi when v(rstwe2)=$&high fall=1 td=2u
meas tran n2_lo when v(rstwe2)=$&low fall=1 td=2u
meas tran p2_mid when v(rstweb2)=$&half rise=1 td=2u
meas tran p2_lo when v(rstweb2)=$&low rise=1 td=2u
meas tran p2_hi when v(rstweb2)=$&high rise=1 td=2u
meas tran i2_mid when v(int2)=$&half rise=1 td=2u
let nfall_direct_ns = 1e9 * (n1_lo - n1_hi)
let nfall_latch_ns = 1e9 * (n2_lo - n2_hi)
let prise_direct_ns = 1e9 * (p1_hi - p1_lo)
let prise_latch_ns = 1e9 * (p2_hi - p2_lo)
let skew_direct_ns = 1e9 * (p1_mid - n1_mid)
let skew_latch_ns = 1e9 * (p2_mid - n2_mid)
let margin_direct_ns = 1e9 * (i1_mid - n1_mid)
let margin_latch_ns = 1e9 * (i2_mid - n2_mid)
let added_delay_ns = 1e9 * (n2_mid - n1_mid)
print nfall_direct_ns nfall_latch_ns prise_direct_ns prise_latch_ns
print skew_direct_ns skew_latch_ns margin_direct_ns margin_latch_ns added_delay_ns

* opening charge into we, through 100 ohm
meas tran q1 integ i(vwe1) from=2u to=2.2u
meas tran q2 integ i(vwe2) from=2u to=2.2u
let open_charge_direct_fc = 1e15 * q1
let open_charge_latch_fc = 1e15 * q2
print open_charge_direct_fc open_charge_latch_fc

* CLOSING AT 6 US, AFTER INT OPENS
meas tran n1_close when v(rstwe1)=$&half rise=1 td=6u
meas tran n2_close when v(rstwe2)=$&half rise=1 td=6u
meas tran i1_open when v(int1)=$&half fall=1 td=6u
meas tran i2_open when v(int2)=$&half fall=1 td=6u
let close_margin_direct_ns = 1e9 * (n1_close - i1_open)
let close_margin_latch_ns = 1e9 * (n2_close - i2_open)
print close_margin_direct_ns close_margin_latch_ns
rusage all
.endc
.end
