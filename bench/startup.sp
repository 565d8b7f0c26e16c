Tabrel start-up: supplies and iref ramp in 10 us, in three orders, control held in reset
.include rig.spice

vlo lo 0 0
rlo lo reset_phase 100

* The chip's references and the counter-electrode drive rise with avdd.

* TOGETHER
vavdd_together avdd_together 0 pwl(0 0 1u 0 11u {vdd})
vvref_together vref_together 0 pwl(0 0 1u 0 11u 1.5)
vvmid_together vmid_together 0 pwl(0 0 1u 0 11u 1.65)
vce_together ce_together 0 pwl(0 0 1u 0 11u 1.5)
vdvdd_together dvdd_together 0 pwl(0 0 1u 0 11u {dvdd})
xtogether avdd_together dvdd_together 0 we_together vref_together vmid_together reset_phase reset_phase reset_phase reset_phase
+ reset_phase reset_phase reset_phase d_t over_t tabrel_rig iref_steady=0 iref_start=1u
xelectrode_together we_together ce_together randles iin=0

* ANALOG FIRST, LOGIC 10 US LATER
vavdd_analog avdd_analog 0 pwl(0 0 1u 0 11u {vdd})
vvref_analog vref_analog 0 pwl(0 0 1u 0 11u 1.5)
vvmid_analog vmid_analog 0 pwl(0 0 1u 0 11u 1.65)
vce_analog ce_analog 0 pwl(0 0 1u 0 11u 1.5)
vdvdd_analog dvdd_analog 0 pwl(0 0 21u 0 31u {dvdd})
xanalog avdd_analog dvdd_analog 0 we_analog vref_analog vmid_analog reset_phase reset_phase reset_phase reset_phase
+ reset_phase reset_phase reset_phase d_a over_a tabrel_rig iref_steady=0 iref_start=1u
xelectrode_analog we_analog ce_analog randles iin=0

* LOGIC FIRST, ANALOG 10 US LATER
vavdd_logic avdd_logic 0 pwl(0 0 21u 0 31u {vdd})
vvref_logic vref_logic 0 pwl(0 0 21u 0 31u 1.5)
vvmid_logic vmid_logic 0 pwl(0 0 21u 0 31u 1.65)
vce_logic ce_logic 0 pwl(0 0 21u 0 31u 1.5)
vdvdd_logic dvdd_logic 0 pwl(0 0 1u 0 11u {dvdd})
xlogic avdd_logic dvdd_logic 0 we_logic vref_logic vmid_logic reset_phase reset_phase reset_phase reset_phase
+ reset_phase reset_phase reset_phase d_l over_l tabrel_rig iref_steady=0 iref_start=21u
xelectrode_logic we_logic ce_logic randles iin=0

.save v(avdd_together) v(dvdd_together) v(avdd_analog) v(dvdd_analog) v(avdd_logic) v(dvdd_logic)
+ v(xtogether.xdut.vout) v(xanalog.xdut.vout) v(xlogic.xdut.vout)
+ v(xtogether.xdut.vn) v(xanalog.xdut.vn) v(xlogic.xdut.vn)
+ v(we_together) v(we_analog) v(we_logic) v(xtogether.vref) v(xanalog.vref) v(xlogic.vref)

.control
tran 20n 110u uic
let vout_together = v(xtogether.xdut.vout)
let vout_analog = v(xanalog.xdut.vout)
let vout_logic = v(xlogic.xdut.vout)
let vn_together = v(xtogether.xdut.vn)
let vn_analog = v(xanalog.xdut.vn)
let vn_logic = v(xlogic.xdut.vn)
let vref_pin_together = v(xtogether.vref)
let vref_pin_analog = v(xanalog.vref)
let vref_pin_logic = v(xlogic.vref)
* settled: vout within 5 mV and vn within 1 mV of their final values, after both supplies are up
* WE excursion: from the vref pin, once avdd is up
foreach order together analog logic
  meas tran avdd_final find v(avdd_$order) at=108u
  meas tran dvdd_final find v(dvdd_$order) at=108u
  let avdd_level = 0.999*avdd_final
  let dvdd_level = 0.999*dvdd_final
  meas tran avdd_top when v(avdd_$order)=$&avdd_level rise=1
  meas tran dvdd_top when v(dvdd_$order)=$&dvdd_level rise=1
  let top = avdd_top + (dvdd_top - avdd_top)*(dvdd_top gt avdd_top)
  meas tran vout_final find vout_$order at=108u
  meas tran vn_final find vn_$order at=108u
  let vout_error = abs(vout_$order - vout_final)
  let vn_error = abs(vn_$order - vn_final)
  meas tran vout_last when vout_error=5m fall=LAST
  meas tran vn_last when vn_error=1m fall=LAST
  let vout_after = (vout_last - top)*(vout_last gt top)
  let vn_after = (vn_last - top)*(vn_last gt top)
  let settle_us = 1e6*(vout_after + (vn_after - vout_after)*(vn_after gt vout_after))
  let we_error = abs(v(we_$order) - vref_pin_$order)
  meas tran we_excursion max we_error from=$&avdd_top to=110u
  let we_excursion_mv = 1e3*we_excursion
  echo "order $order"
  print settle_us we_excursion_mv
end
.endc
.end
