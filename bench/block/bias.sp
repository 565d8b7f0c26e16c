tabrel_bias block testbench
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../references.spice

.param iref_steady=1

* SUPPLIES
* tabrel_bias has its own avdd so that its current shows alone
vdd avdd 0 {vdd}
vddb avddb 0 {vdd}

* REFERENCES
* The start-up run ramps iref in from 1 us to 11 us.
vrefs vrefs 0 1.5
vmids vmids 0 1.65
xref 0 iref vref vmid vrefs vmids tabrel_references iref_steady={iref_steady} iref_start=1u
vwe we 0 1.5

* DAC IN ITS RESET STATE, CODE 32
* az is closed and x is tied to vout, so the input device sits as an idle diode.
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
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x x g az azb tabrel_dac

* DEVICE UNDER TEST
xbias avddb 0 vn ibamp ibcmp iref tabrel_bias
vamp ibamp 0 0.8
vcmp ibcmp 0 0.8

.control
op
let ibamp_lo_ua = -i(vamp)*1e6
let ibcmp_lo_ua = -i(vcmp)*1e6
let iavdd_ua = abs(i(vddb))*1e6
let iref_na = 1e9*(@i.xref.iiref[current] + (v(xref.iref_supply) - v(iref))/50g)
echo "ibamp_0v8_ua = $&ibamp_lo_ua"
echo "ibcmp_0v8_ua = $&ibcmp_lo_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "iref_na = $&iref_na"
alter vamp dc = 2.5
alter vcmp dc = 2.5
op
let ibamp_hi_ua = -i(vamp)*1e6
let ibcmp_hi_ua = -i(vcmp)*1e6
echo "ibamp_2v5_ua = $&ibamp_hi_ua"
echo "ibcmp_2v5_ua = $&ibcmp_hi_ua"

* START-UP WITH IREF RAMPING OVER 10 US, PINS AT 1.65 V
* Settling is counted from the start of the ramp.
alterparam iref_steady=0
reset
alter vamp dc = 1.65
alter vcmp dc = 1.65
tran 50n 151u
meas tran ibamp_end avg i(vamp) from=141u to=151u
meas tran t_amp when i(vamp)=0.99*ibamp_end fall=1
meas tran ibcmp_end avg i(vcmp) from=141u to=151u
meas tran t_cmp when i(vcmp)=0.99*ibcmp_end fall=1
let settle_amp_us = (t_amp - 1u)*1e6
let settle_cmp_us = (t_cmp - 1u)*1e6
echo "settle_amp_us = $&settle_amp_us"
echo "settle_cmp_us = $&settle_cmp_us"
.endc
.end
