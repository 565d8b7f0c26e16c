tabrel_bias block testbench
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice

* SUPPLIES AND REFERENCES
vdd avdd 0 {vdd}
vddb avddb 0 {vdd}
* iref has its own supply, and tabrel_bias has its own avdd so that its current shows alone
virs irs 0 {vdd}
iiref irs iref dc 200n pwl(0 0 10u 200n)
riref irs iref 1G
vrefs vrefs 0 1.5
rref vrefs vref 1k
cref vref 0 1n
vwe we 0 1.5

* DAC IN ITS RESET STATE, CODE 32
vrst rstwe 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vrstb rstweb 0 0
vtlo tlo 0 0
vthi thi 0 {vdd}
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi tabrel_dac

* DEVICE UNDER TEST
xbias avddb 0 vn ibamp ibcmp iref tabrel_bias
vamp ibamp 0 0.8
vcmp ibcmp 0 0.8

.control
op
let ibamp_lo_ua = -i(vamp)*1e6
let ibcmp_lo_ua = -i(vcmp)*1e6
let iavdd_ua = abs(i(vddb))*1e6
echo "ibamp_0v8_ua = $&ibamp_lo_ua"
echo "ibcmp_0v8_ua = $&ibcmp_lo_ua"
echo "iavdd_ua = $&iavdd_ua"
alter vamp dc = 2.5
alter vcmp dc = 2.5
op
let ibamp_hi_ua = -i(vamp)*1e6
let ibcmp_hi_ua = -i(vcmp)*1e6
echo "ibamp_2v5_ua = $&ibamp_hi_ua"
echo "ibcmp_2v5_ua = $&ibcmp_hi_ua"

* START-UP WITH IREF RAMPING OVER 10 US, PINS AT 1.65 V
alter vamp dc = 1.65
alter vcmp dc = 1.65
tran 50n 150u
meas tran ibamp_end avg i(vamp) from=140u to=150u
meas tran t_amp when i(vamp)=0.99*ibamp_end fall=1
meas tran ibcmp_end avg i(vcmp) from=140u to=150u
meas tran t_cmp when i(vcmp)=0.99*ibcmp_end fall=1
let settle_amp_us = t_amp*1e6
let settle_cmp_us = t_cmp*1e6
echo "settle_amp_us = $&settle_amp_us"
echo "settle_cmp_us = $&settle_cmp_us"
.endc
.end
