tabrel_comparator block testbench, input offset
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../references.spice

* SUPPLIES
* The bias chain has its own avdd so that the comparator current shows alone.
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
vab avddb 0 {vdd}

* REFERENCES
vmidsrc vmidref 0 1.65
vrefs vrefs 0 1.5
xref 0 iref vref vmid vrefs vmidref tabrel_references

* BIAS
* tabrel_bias feeds ib from vn of tabrel_dac. The DAC and the integrator sit in their
* reset state, auto-zero closed, and load the bias as in the channel.
vlo lo 0 0
vhi hi 0 {vdd}
rrst hi rstwe 100
rrstb lo rstweb 100
rup lo up 100
rupb hi upb 100
rdn lo dn 100
rdnb hi dnb 100
raz hi az 100
razb lo azb 100
rrp hi rstp 100
rrpb lo rstpb 100
rint lo int 100
rintb hi intb 100
rtp0 lo tp0 100
rtp1 lo tp1 100
rtp2 lo tp2 100
rtp3 lo tp3 100
rtp4 lo tp4 100
rtp5 hi tp5 100
rtn0 lo tn0 100
rtn1 lo tn1 100
rtn2 lo tn2 100
rtn3 lo tn3 100
rtn4 lo tn4 100
rtn5 hi tn5 100
xdac avddb 0 iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x vamp g az azb tabrel_dac
xbias avddb 0 vn ibamp ib iref tabrel_bias
xintegrator avddb 0 we vmid vamp ibamp x rstp rstpb int intb tabrel_integrator

* INPUT
* vin ramps from 30 mV below vmid to 30 mV above it, 1.5 mV a strobe period, so that
* the first decision of 0 (vin above the threshold) gives the offset to 0.75 mV.
voff vin vmidref pwl(0 -30m 0.5u -30m 20.5u 30m)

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
tran 0.2n 21u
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
