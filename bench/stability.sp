Tabrel stability: integrator loop in the integrate phase and amplifier in auto-zero, with bias, DAC and comparator
.include ../spice/tabrel_integrator.spice
.include ../spice/tabrel_dac.spice
.include ../spice/tabrel_bias.spice
.include ../spice/tabrel_comparator.spice

* The loop is broken at x, between the input device's drain in tabrel_dac and the
* input cascode's source in tabrel_integrator, Middlebrook's way. Both loops pass through
* x alone. A 0 V source in series and a zero current source at the cascode side leave the
* operating point untouched, one AC run injects a voltage and the other a current, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2) is exact for this break.

.param vtarget=1.65

* SUPPLIES
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* INTEGRATE PHASE
vmidi midi_src 0 1.65
rmidi midi_src midi 1k
cmidi midi 0 1n
vrefi refi_src 0 1.5
rrefi refi_src refi 1k
crefi refi 0 1n
iirefi 0 irefi 200n
rirefi irefi 0 1g
* DAC on the shunt and WE released, trims at 32
xdaci avdd 0 irefi vni wei refi 0 avdd 0 avdd 0 avdd 0 0 0 0 0 avdd 0 0 0 0 0 avdd
+ xcorei vouti gatei 0 avdd tabrel_dac
xbiasi avdd 0 vni ibi cmpbi irefi tabrel_bias
xcmpi avdd dvdd 0 vouti midi cmpbi 0 avdd di tabrel_comparator
xi avdd 0 wei midi vouti ibi xampi 0 avdd avdd 0 tabrel_integrator
vinji xampi xcorei dc 0 ac {vac}
iinji 0 xampi dc 0 ac {iac}
cdli wei fari 100p                                     $ Randles cell
rcti wei fari 100meg
rsi fari cei 10k
vcei cei 0 1.5                                         $ counter-electrode drive
* Bench-only servo that puts vout at vtarget, as the auto-zero would. The gate swing
* is clamped to 0.3 to 0.9 V, which keeps Newton off a false root. The choke
* keeps it out of the AC loop (1e18 H is 6e17 Ohm at 0.1 Hz).
eservo servo 0 vol='0.6 + 0.3*tanh(300*(v(vouti) - {vtarget}))'
lservo servo gatei 1e18

* AUTO-ZERO PHASE
vrefa refa_src 0 1.5
rrefa refa_src refa 1k
crefa refa 0 1n
vmida mida_src 0 1.65
rmida mida_src mida 1k
cmida mida 0 1n
iirefa 0 irefa 200n
rirefa irefa 0 1g
* DAC on the shunt and WE held on vref, trims at 32
xdaca avdd 0 irefa vna wea refa 0 avdd 0 avdd avdd 0 0 0 0 0 0 avdd 0 0 0 0 0 avdd
+ xcorea vouta gatea avdd 0 tabrel_dac
xbiasa avdd 0 vna iba cmpba irefa tabrel_bias
xcmpa avdd dvdd 0 vouta mida cmpba 0 avdd da tabrel_comparator
xa avdd 0 wea mida vouta iba xampa avdd 0 0 avdd tabrel_integrator
vinja xampa xcorea dc 0 ac {vac}
iinja 0 xampa dc 0 ac {iac}
cdla wea fara 100p                                     $ Randles cell
rcta wea fara 100meg
rsa fara cea 10k
vcea cea 0 1.5                                         $ counter-electrode drive

* AMPLIFIER GAIN, INTEGRATE PHASE
* A copy of the integrate-phase instance with the loop closed and its gate driven
* through 1 F, which is 1.6 Ohm at 0.1 Hz, gives the loaded gain from g to vout.
vmidg midg_src 0 1.65
rmidg midg_src midg 1k
cmidg midg 0 1n
vrefg refg_src 0 1.5
rrefg refg_src refg 1k
crefg refg 0 1n
iirefg 0 irefg 200n
rirefg irefg 0 1g
xdacg avdd 0 irefg vng weg refg 0 avdd 0 avdd 0 avdd 0 0 0 0 0 avdd 0 0 0 0 0 avdd
+ xg voutg gateg 0 avdd tabrel_dac
xbiasg avdd 0 vng ibg cmpbg irefg tabrel_bias
xcmpg avdd dvdd 0 voutg midg cmpbg 0 avdd dg tabrel_comparator
xgain avdd 0 weg midg voutg ibg xg 0 avdd avdd 0 tabrel_integrator
cdlg weg farg 100p                                     $ Randles cell
rctg weg farg 100meg
rsg farg ceg 10k
vceg ceg 0 1.5                                         $ counter-electrode drive
eservog servog 0 vol='0.6 + 0.3*tanh(300*(v(voutg) - {vtarget}))'
lservog servog gateg 1e18
vdriveg driveg 0 dc 0 ac {vac}
cdriveg driveg gateg 1
* The input device lies in the drawn core, whose extracted devices have other names, so a
* bench-only replica at its gate and drain voltages gives its saturation voltage.
egatecopy gatecopy 0 gateg 0 1
edraincopy draincopy 0 xg 0 1
xreplica draincopy gatecopy 0 0 sg13_hv_nmos w=88u l=1.5u ng=11

.param vac=0 iac=0
.nodeset v(gatei)=0.55 v(vouti)=1.65 v(gatea)=0.55 v(vouta)=0.55 v(servo)=0.55
+ v(gateg)=0.55 v(voutg)=1.65 v(servog)=0.55
* The sign-off runs KLU, which refuses these nodesets ("KLU mode cannot create a new
* element") and then aborts the ac analyses, so this deck takes Sparse 1.3.
.options sparse

.control
set wr_singlescale
alterparam vac=1
alterparam iac=0
reset
ac dec 40 0.1 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 0.1 1g

* LOOP GAINS
let tvi = -ac1.v(xcorei)/ac1.v(xampi)
let tii = ac2.i(vinji)/(1 - ac2.i(vinji))
let ti = (tvi*tii - 1)/(tvi + tii + 2)
let tva = -ac1.v(xcorea)/ac1.v(xampa)
let tia = ac2.i(vinja)/(1 - ac2.i(vinja))
let ta = (tva*tia - 1)/(tva + tia + 2)
let magi = db(ti)
let maga = db(ta)
let phi = 180/pi*cph(ti)
let pha = 180/pi*cph(ta)
let gain_int = db(ac1.v(voutg)/ac1.v(gateg))
meas ac ugfi when magi=0 fall=last
meas ac ugfa when maga=0 fall=last
meas ac phase_i find phi at=ugfi
meas ac phase_a find pha at=ugfa
meas ac dcg find maga at=0.1
meas ac dcgi find gain_int at=0.1
* phases wrapped into (-180, 180] before the margin is taken
let pm_integrate_deg = 180 + phase_i - 360*floor((phase_i + 180)/360)
let pm_autozero_deg = 180 + phase_a - 360*floor((phase_a + 180)/360)
let ugf_integrate_khz = ugfi/1e3
let ugf_autozero_mhz = ugfa/1e6
let dc_gain_db = dcg
let dc_gain_integrate_db = dcgi
print pm_integrate_deg pm_autozero_deg ugf_integrate_khz ugf_autozero_mhz dc_gain_db dc_gain_integrate_db

* SWING ENDS
* Gain and the smallest vds - vdsat of the amplifier stack with vout at
* vmid -/+ 0.75 V.
alterparam vac=1
alterparam iac=0
alterparam vtarget=0.9
reset
ac lin 1 0.1 0.1
let m1 = @n.xreplica.nsg13_hv_nmos[vds] - @n.xreplica.nsg13_hv_nmos[vdss]
let m2 = @n.xgain.xinc.nsg13_hv_nmos[vds] - @n.xgain.xinc.nsg13_hv_nmos[vdss]
let m3 = @n.xgain.xldc.nsg13_hv_pmos[vds] - @n.xgain.xldc.nsg13_hv_pmos[vdss]
let m4 = @n.xgain.xld.nsg13_hv_pmos[vds] - @n.xgain.xld.nsg13_hv_pmos[vdss]
let gain_low_db = db(v(voutg)/v(gateg))
let sat_margin_low_mv = 1e3*min(min(m1, m2), min(m3, m4))
print gain_low_db sat_margin_low_mv

alterparam vtarget=2.4
reset
ac lin 1 0.1 0.1
let m1 = @n.xreplica.nsg13_hv_nmos[vds] - @n.xreplica.nsg13_hv_nmos[vdss]
let m2 = @n.xgain.xinc.nsg13_hv_nmos[vds] - @n.xgain.xinc.nsg13_hv_nmos[vdss]
let m3 = @n.xgain.xldc.nsg13_hv_pmos[vds] - @n.xgain.xldc.nsg13_hv_pmos[vdss]
let m4 = @n.xgain.xld.nsg13_hv_pmos[vds] - @n.xgain.xld.nsg13_hv_pmos[vdss]
let gain_high_db = db(v(voutg)/v(gateg))
let sat_margin_high_mv = 1e3*min(min(m1, m2), min(m3, m4))
print gain_high_db sat_margin_high_mv
.endc
.end
