tabrel_window block testbench, enable kick on the reference gate vn
.include ../../spice/tabrel_window.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice

* SUPPLIES
va avdd 0 {vdd}
vd dvdd 0 {dvdd}

* REFERENCES
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references

* DAC SOURCES HELD ON
* The sink is steered to we as in a dn pulse and the source to vref, each through its own
* meter, while the WE reset switch stays open. we is held through 100 ohm.
vwe wes 0 1.5
rwe wes we 100
vsource vref vrefdac 0
vhi hi 0 {vdd}
xdac avdd 0 iref vn we vrefdac up upb dn dnb rstwe rstweb
+ 0 0 0 0 0 hi 0 0 0 0 0 hi x vout g az azb tabrel_dac
xbias avdd 0 vn ibamp ibcmp iref tabrel_bias
xintegrator avdd 0 we vmid vout ibamp x rstp rstpb lo hi tabrel_integrator
vlo lo 0 0
cw_we we 0 15f $ wire, DAC core to integrator caps
cw_bias ibamp 0 10f $ wire

* SWITCH DRIVERS
* int closes at 5 us and opens at 15 us. The DAC and integrator controls are static: up low,
* dn high, rstwe open, rstp and auto-zero closed.
vint int_source 0 pwl(0 0 5u 0 5.001u {dvdd} 15u {dvdd} 15.001u 0)
rint int_source int_i 100
vstatic_hi dhi 0 {dvdd}
xclkdrv avdd dvdd 0 int_i dhi 0 0 0 dhi 0
+ int intb rstwe_drive rstweb_drive rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* WINDOW
* vout sits at vmid, inside the window, so only the enable moves.
xwindow avdd dvdd 0 vmid vmid vn iref int over rstwe_drive rstweb_drive rstwe rstweb tabrel_window
xload overo over dvdd 0 sg13g2_buf_1

.save v(vn) v(iref) v(int) i(vwe) i(vsource) v(xdac.vp)
.control
tran 1n 25u 0 5n

* REST BEFORE EACH EDGE
meas tran vn_rise_rest avg v(vn) from=4u to=5u
meas tran vn_fall_rest avg v(vn) from=14u to=15u
meas tran vp_rise_rest avg v(xdac.vp) from=4u to=5u
meas tran sink_rise_rest avg i(vwe) from=4u to=5u
meas tran sink_fall_rest avg i(vwe) from=14u to=15u
meas tran source_rise_rest avg i(vsource) from=4u to=5u
meas tran source_fall_rest avg i(vsource) from=14u to=15u

* STEP ON VN
let dvn_rise = v(vn) - vn_rise_rest
let dvn_fall = v(vn) - vn_fall_rest
let dvp_rise = v(xdac.vp) - vp_rise_rest
meas tran vn_rise_high max dvn_rise from=5u to=15u
meas tran vn_rise_low min dvn_rise from=5u to=15u
meas tran vn_fall_high max dvn_fall from=15u to=25u
meas tran vn_fall_low min dvn_fall from=15u to=25u
meas tran vp_rise_high max dvp_rise from=5u to=15u
meas tran vp_rise_low min dvp_rise from=5u to=15u
let vn_rise_mv = 1e3 * (vn_rise_high * (abs(vn_rise_high) ge abs(vn_rise_low)) + vn_rise_low * (abs(vn_rise_low) gt abs(vn_rise_high)))
let vn_fall_mv = 1e3 * (vn_fall_high * (abs(vn_fall_high) ge abs(vn_fall_low)) + vn_fall_low * (abs(vn_fall_low) gt abs(vn_fall_high)))
let vp_rise_mv = 1e3 * (vp_rise_high * (abs(vp_rise_high) ge abs(vp_rise_low)) + vp_rise_low * (abs(vp_rise_low) gt abs(vp_rise_high)))
print vn_rise_mv vn_fall_mv vp_rise_mv

* settling, as the step left 0.5, 1, 2 and 4 us after the rising edge
meas tran vn_at_05 find dvn_rise at=5.5u
meas tran vn_at_1 find dvn_rise at=6u
meas tran vn_at_2 find dvn_rise at=7u
meas tran vn_at_4 find dvn_rise at=9u
let vn_05_uv = 1e6 * vn_at_05
let vn_1_uv = 1e6 * vn_at_1
let vn_2_uv = 1e6 * vn_at_2
let vn_4_uv = 1e6 * vn_at_4
print vn_05_uv vn_1_uv vn_2_uv vn_4_uv
let near_peak = vn_rise_mv * 0.9e-3
let half_step = vn_rise_mv * 0.5e-3
meas tran vn_peak_at when dvn_rise=$&near_peak cross=1 from=5u to=15u
meas tran vn_rise_half when dvn_rise=$&half_step cross=last from=5u to=15u
let vn_peak_us = 1e6 * (vn_peak_at - 5u)
let vn_half_us = 1e6 * (vn_rise_half - 5u)
print vn_peak_us vn_half_us

* DAC CURRENT AT THE EDGES
let dsink_rise = i(vwe) - sink_rise_rest
let dsink_fall = i(vwe) - sink_fall_rest
let dsource_rise = i(vsource) - source_rise_rest
let dsource_fall = i(vsource) - source_fall_rest
meas tran sink_rise_high max dsink_rise from=5.01u to=15u
meas tran sink_rise_low min dsink_rise from=5.01u to=15u
meas tran source_rise_high max dsource_rise from=5.01u to=15u
meas tran source_rise_low min dsource_rise from=5.01u to=15u
meas tran sink_fall_high max dsink_fall from=15.01u to=25u
meas tran sink_fall_low min dsink_fall from=15.01u to=25u
let sink_rise_na = 1e9 * (sink_rise_high * (abs(sink_rise_high) ge abs(sink_rise_low)) + sink_rise_low * (abs(sink_rise_low) gt abs(sink_rise_high)))
let source_rise_na = 1e9 * (source_rise_high * (abs(source_rise_high) ge abs(source_rise_low)) + source_rise_low * (abs(source_rise_low) gt abs(source_rise_high)))
let sink_fall_na = 1e9 * (sink_fall_high * (abs(sink_fall_high) ge abs(sink_fall_low)) + sink_fall_low * (abs(sink_fall_low) gt abs(sink_fall_high)))
print sink_rise_na source_rise_na sink_fall_na
meas tran int_rise when v(int)=1.65 rise=1 td=5u
meas tran sink_at_05 avg dsink_rise from=5.45u to=5.55u
meas tran sink_at_1 avg dsink_rise from=5.95u to=6.05u
meas tran sink_at_2 avg dsink_rise from=6.95u to=7.05u
meas tran sink_at_4 avg dsink_rise from=8.95u to=9.05u
meas tran source_at_05 avg dsource_rise from=5.45u to=5.55u
meas tran source_at_2 avg dsource_rise from=6.95u to=7.05u
let int_delay_ns = 1e9 * (int_rise - 5u)
let sink_05_pa = 1e12 * sink_at_05
let sink_1_pa = 1e12 * sink_at_1
let sink_2_pa = 1e12 * sink_at_2
let sink_4_pa = 1e12 * sink_at_4
let source_05_pa = 1e12 * source_at_05
let source_2_pa = 1e12 * source_at_2
print int_delay_ns sink_05_pa sink_1_pa sink_2_pa sink_4_pa source_05_pa source_2_pa

* charge error in the first 0.5 us cycle and over the 10 us after each edge, the current
* sensed through 100 ohm at we, so the first 10 ns carry the wire's own charge
meas tran qsink_rise_cycle integ dsink_rise from=5.01u to=5.5u
meas tran qsink_rise_all integ dsink_rise from=5.01u to=15u
meas tran qsource_rise_cycle integ dsource_rise from=5.01u to=5.5u
meas tran qsource_rise_all integ dsource_rise from=5.01u to=15u
meas tran qsink_fall_all integ dsink_fall from=15.01u to=25u
let sink_rise_cycle_fc = 1e15 * qsink_rise_cycle
let sink_rise_fc = 1e15 * qsink_rise_all
let source_rise_cycle_fc = 1e15 * qsource_rise_cycle
let source_rise_fc = 1e15 * qsource_rise_all
let sink_fall_fc = 1e15 * qsink_fall_all
print sink_rise_cycle_fc sink_rise_fc source_rise_cycle_fc source_rise_fc sink_fall_fc
print sink_rise_rest source_rise_rest
rusage all
.endc
.end
