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
+ v(we_together) v(we_analog) v(we_logic) v(xtogether.vref) v(xanalog.vref) v(xlogic.vref)
+ v(xtogether.xdut.vout) v(xanalog.xdut.vout) v(xlogic.xdut.vout)
+ v(xtogether.xdut.vn) v(xanalog.xdut.vn) v(xlogic.xdut.vn)
+ v(xtogether.xdut.xdac.vp) v(xanalog.xdut.xdac.vp) v(xlogic.xdut.xdac.vp)
+ v(xtogether.xdut.xdac.vcp) v(xanalog.xdut.xdac.vcp) v(xlogic.xdut.xdac.vcp)
+ v(xtogether.iref) v(xanalog.iref) v(xlogic.iref)
+ v(xtogether.xdut.ibamp) v(xanalog.xdut.ibamp) v(xlogic.xdut.ibamp)
+ v(xtogether.xdut.ibcmp) v(xanalog.xdut.ibcmp) v(xlogic.xdut.ibcmp)

.control
tran 20n 110u uic

* BIAS NODES AND VOUT
* vcn is the iref pin. ibamp and ibcmp are the gates of the integrator's load replica and
* of the comparator's tail mirror.
foreach order together analog logic
  let vout_$order = v(x{$order}.xdut.vout)
  let vn_$order = v(x{$order}.xdut.vn)
  let vp_$order = v(x{$order}.xdut.xdac.vp)
  let vcp_$order = v(x{$order}.xdut.xdac.vcp)
  let vcn_$order = v(x{$order}.iref)
  let ibamp_$order = v(x{$order}.xdut.ibamp)
  let ibcmp_$order = v(x{$order}.xdut.ibcmp)
  let vref_pin_$order = v(x{$order}.vref)
end

* SETTLING AND WE EXCURSION
* Settled: vout within 5 mV and every bias node within 1 mV of its final value, after both
* supplies are up. settle_us is the latest of them. Every measure has a name of its own,
* because a failed measure keeps the value of the one before.
let band_vout = 5m
let band_vn = 1m
let band_vp = 1m
let band_vcp = 1m
let band_vcn = 1m
let band_ibamp = 1m
let band_ibcmp = 1m
foreach order together analog logic
  meas tran avdd_final_$order find v(avdd_$order) at=108u
  meas tran dvdd_final_$order find v(dvdd_$order) at=108u
  let avdd_level = 0.999*avdd_final_$order
  let dvdd_level = 0.999*dvdd_final_$order
  meas tran avdd_top_$order when v(avdd_$order)=$&avdd_level rise=1
  meas tran dvdd_top_$order when v(dvdd_$order)=$&dvdd_level rise=1
  let top = avdd_top_$order + (dvdd_top_$order - avdd_top_$order)*(dvdd_top_$order gt avdd_top_$order)
  let settle = 0
  echo "order $order"
  foreach node vout vn vp vcp vcn ibamp ibcmp
    meas tran final_{$node}_$order find {$node}_$order at=108u
    let error = abs({$node}_$order - final_{$node}_$order)/band_$node
    meas tran last_{$node}_$order when error=1 fall=LAST
    let late = 1e6*(last_{$node}_$order - top)
    let after = 0.5*(late + abs(late))
    let settle = settle + (after - settle)*(after gt settle)
    let settle_{$node}_us = after
    print settle_{$node}_us
  end
  let settle_us = settle
  let we_error = abs(v(we_$order) - vref_pin_$order)
  let avdd_top = avdd_top_$order
  meas tran we_excursion_$order max we_error from=$&avdd_top to=110u
  let we_excursion_mv = 1e3*we_excursion_$order
  print settle_us we_excursion_mv
end
.endc
.end
