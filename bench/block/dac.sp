tabrel_dac block testbench
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice

* SUPPLIES AND REFERENCES
vdd avdd 0 {vdd}
* iref has its own supply so that the avdd figure leaves it out
virs irs 0 {vdd}
iiref irs iref dc 200n ac 1
riref irs iref 1G
vrefs vrefs 0 1.5
rref vrefs vref 1k
cref vref 0 1n

* WE HELD BY AN AMMETER
vwe we 0 1.5
hsense nsense 0 vwe 1

* SWITCH DRIVES
vupd upd 0 dc 0 pulse(0 {vdd} 200n 1n 1n 499n 10u)
vupbd upbd 0 dc {vdd} pulse({vdd} 0 200n 1n 1n 499n 10u)
vdnd dnd 0 dc 0 pulse(0 {vdd} 1000n 1n 1n 499n 10u)
vdnbd dnbd 0 dc {vdd} pulse({vdd} 0 1000n 1n 1n 499n 10u)
vrstd rstd 0 dc 0 pulse({vdd} 0 20n 1n 1n 10u 20u)
vrstbd rstbd 0 dc {vdd} pulse(0 {vdd} 20n 1n 1n 10u 20u)
rup upd up 100
rupb upbd upb 100
rdn dnd dn 100
rdnb dnbd dnb 100
rrst rstd rstwe 100
rrstb rstbd rstweb 100

* TRIM CODES, 32 ON BOTH ARRAYS
vtp0 tp0 0 0
vtp1 tp1 0 0
vtp2 tp2 0 0
vtp3 tp3 0 0
vtp4 tp4 0 0
vtp5 tp5 0 {vdd}
vtn0 tn0 0 0
vtn1 tn1 0 0
vtn2 tn2 0 0
vtn3 tn3 0 0
vtn4 tn4 0 0
vtn5 tn5 0 {vdd}

* DEVICE UNDER TEST, BIAS AS ITS LOAD ON VN
xdac avdd 0 iref vn we vref up upb dn dnb rstwe rstweb tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 tabrel_dac
xbias avdd 0 vn ibamp ibcmp iref tabrel_bias
vamp ibamp 0 1.65 $ stands for the integrator bias diode
vcmp ibcmp 0 1.65 $ stands for the comparator bias diode

.control
* IDLE, BOTH SOURCES ON THE SHUNT
op
let vsup = v(avdd)
set vs = $&vsup
let iavdd_ua = -i(vdd)*1e6
let pavdd_uw = iavdd_ua*vsup
let leak_mid = i(vwe)
set leak_mid = $&leak_mid
let leak_mid_pa = 1e12*leak_mid
set leak_mid_pa = $&leak_mid_pa
set iavdd_ua = $&iavdd_ua
set pavdd_uw = $&pavdd_uw
let iref_v = v(iref)
let vn_v = v(vn)
echo "iref_v = $&iref_v"
echo "vn_v = $&vn_v"

* SOURCE CURRENTS AT CODES 32, 0 AND 63
alter vupd dc = $vs
alter vupbd dc = 0
op
let iup32 = i(vwe)*1e9
echo "iup32_na = $&iup32"
set iup32 = $&iup32
alter vtp5 dc = 0
op
let iup0 = i(vwe)*1e9
echo "iup0_na = $&iup0"
set iup0 = $&iup0
alter vtp0 dc = $vs
alter vtp1 dc = $vs
alter vtp2 dc = $vs
alter vtp3 dc = $vs
alter vtp4 dc = $vs
alter vtp5 dc = $vs
op
let iup63 = i(vwe)*1e9
echo "iup63_na = $&iup63"
set iup63 = $&iup63
alter vtp0 dc = 0
alter vtp1 dc = 0
alter vtp2 dc = 0
alter vtp3 dc = 0
alter vtp4 dc = 0
alter vupd dc = 0
alter vupbd dc = $vs

alter vdnd dc = $vs
alter vdnbd dc = 0
op
let idn32 = -i(vwe)*1e9
echo "idn32_na = $&idn32"
set idn32 = $&idn32
alter vtn5 dc = 0
op
let idn0 = -i(vwe)*1e9
echo "idn0_na = $&idn0"
set idn0 = $&idn0
alter vtn0 dc = $vs
alter vtn1 dc = $vs
alter vtn2 dc = $vs
alter vtn3 dc = $vs
alter vtn4 dc = $vs
alter vtn5 dc = $vs
op
let idn63 = -i(vwe)*1e9
echo "idn63_na = $&idn63"
set idn63 = $&idn63
alter vtn0 dc = 0
alter vtn1 dc = 0
alter vtn2 dc = 0
alter vtn3 dc = 0
alter vtn4 dc = 0

* IMBALANCE AT CODE 32
let imbalance_pct = 200*($iup32 - $idn32)/($iup32 + $idn32)
echo "imbalance_pct = $&imbalance_pct"

* COMPLIANCE, WE AND SHUNT TOGETHER FROM 1.2 TO 1.8 V
* dn stays on, so +Iref is on the shunt and -Iref on we
alter vwe dc = 1.2
alter vrefs dc = 1.2
op
set dn_we_lo = $&i(vwe)
set up_sh_lo = $&i(vrefs)
alter vwe dc = 1.8
alter vrefs dc = 1.8
op
let ddn_we_pct = 100*(i(vwe) - $dn_we_lo)/$dn_we_lo
let dup_shunt_pct = 100*(i(vrefs) - $up_sh_lo)/$up_sh_lo
echo "ddn_we_pct = $&ddn_we_pct"
echo "dup_shunt_pct = $&dup_shunt_pct"
alter vdnd dc = 0
alter vdnbd dc = $vs
alter vupd dc = $vs
alter vupbd dc = 0
op
set up_we_hi = $&i(vwe)
set dn_sh_hi = $&i(vrefs)
alter vwe dc = 1.2
alter vrefs dc = 1.2
op
let dup_we_pct = 100*($up_we_hi - i(vwe))/i(vwe)
let ddn_shunt_pct = 100*($dn_sh_hi - i(vrefs))/i(vrefs)
echo "dup_we_pct = $&dup_we_pct"
echo "ddn_shunt_pct = $&ddn_shunt_pct"
alter vupd dc = 0
alter vupbd dc = $vs

* OFF LEAKAGE INTO WE, VREF AT 1.5 V
echo "leak_we_pa = $leak_mid_pa"
alter vrefs dc = 1.5
op
let leak_lo = abs(i(vwe))
set leak_lo = $&leak_lo
alter vwe dc = 1.8
op
let leak_hi = abs(i(vwe))
let leak_we_max_pa = 1e12*max(abs($leak_mid), max($leak_lo, leak_hi))
echo "leak_we_max_pa = $&leak_we_max_pa"

* WE RESET SWITCH, 10 MV ACROSS IT
alter vrstd dc = $vs
alter vrstbd dc = 0
alter vwe dc = 1.2
alter vrefs dc = 1.21
op
let r_lo = (v(vref) - v(we))/i(vwe)
set r_lo = $&r_lo
alter vwe dc = 1.5
alter vrefs dc = 1.51
op
let r_mid = (v(vref) - v(we))/i(vwe)
set r_mid = $&r_mid
alter vwe dc = 1.8
alter vrefs dc = 1.81
op
let r_hi = (v(vref) - v(we))/i(vwe)
let rst_ohm = max($r_lo, max($r_mid, r_hi))
echo "rst_ohm = $&rst_ohm"
alter vrstd dc = 0
alter vrstbd dc = $vs
alter vwe dc = 1.5
alter vrefs dc = 1.5

* NOISE OF EACH SOURCE ON WE AT 1 KHZ
* The trim array share is taken from codes 0 and 63, where the main device is the same.
alter vupd dc = $vs
alter vupbd dc = 0
noise v(nsense) iiref lin 1 1k 1k
let noise_up_pa = 1e12*onoise_spectrum
echo "noise_up_pa = $&noise_up_pa"
alter vtp5 dc = 0
noise v(nsense) iiref lin 1 1k 1k
set noise_lo = $&onoise_spectrum
alter vtp0 dc = $vs
alter vtp1 dc = $vs
alter vtp2 dc = $vs
alter vtp3 dc = $vs
alter vtp4 dc = $vs
alter vtp5 dc = $vs
noise v(nsense) iiref lin 1 1k 1k
let noise_trim_up_pa = 1e12*sqrt(max(0, onoise_spectrum^2 - $noise_lo^2))
echo "noise_trim_up_pa = $&noise_trim_up_pa"
alter vtp0 dc = 0
alter vtp1 dc = 0
alter vtp2 dc = 0
alter vtp3 dc = 0
alter vtp4 dc = 0
alter vupd dc = 0
alter vupbd dc = $vs

alter vdnd dc = $vs
alter vdnbd dc = 0
noise v(nsense) iiref lin 1 1k 1k
let noise_dn_pa = 1e12*onoise_spectrum
echo "noise_dn_pa = $&noise_dn_pa"
alter vtn5 dc = 0
noise v(nsense) iiref lin 1 1k 1k
set noise_lo = $&onoise_spectrum
alter vtn0 dc = $vs
alter vtn1 dc = $vs
alter vtn2 dc = $vs
alter vtn3 dc = $vs
alter vtn4 dc = $vs
alter vtn5 dc = $vs
noise v(nsense) iiref lin 1 1k 1k
let noise_trim_dn_pa = 1e12*sqrt(max(0, onoise_spectrum^2 - $noise_lo^2))
echo "noise_trim_dn_pa = $&noise_trim_dn_pa"
alter vtn0 dc = 0
alter vtn1 dc = 0
alter vtn2 dc = 0
alter vtn3 dc = 0
alter vtn4 dc = 0
alter vdnd dc = 0
alter vdnbd dc = $vs

* SWITCHING CHARGE
alter vrstd dc = $vs
alter vrstbd dc = 0
tran 0.05n 1.7u 0 0.5n
meas tran q_rst integ i(vwe) from=10n to=180n
meas tran iup_on avg i(vwe) from=400n to=650n
meas tran t_up_on when v(up)=$vs/2 rise=1
meas tran t_up_off when v(up)=$vs/2 fall=1
meas tran q_up_win integ i(vwe) from=190n to=900n
meas tran idn_on avg i(vwe) from=1200n to=1450n
meas tran t_dn_on when v(dn)=$vs/2 rise=1
meas tran t_dn_off when v(dn)=$vs/2 fall=1
meas tran q_dn_win integ i(vwe) from=990n to=1700n
let q_rst_fc = 1e15*q_rst
let q_up_fc = 1e15*(q_up_win - iup_on*(t_up_off - t_up_on))
let q_dn_fc = 1e15*(q_dn_win - idn_on*(t_dn_off - t_dn_on))
echo "q_rst_fc = $&q_rst_fc"
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"

echo "iavdd_ua = $iavdd_ua"
echo "pavdd_uw = $pavdd_uw"

.endc
.end
