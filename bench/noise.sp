Tabrel noise: input-referred current noise at 1 kHz in the integrate phase, estimate from .noise
.include rig.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 1.5
vvmid vmid_source 0 1.65
vce ce 0 1.5

* INTEGRATE PHASE WITH THE +IREF SOURCE ON WE
vhi hi 0 {dvdd}
vlo lo 0 0
rhi hi phase_high 100
rlo lo phase_low 100
xnoise avdd dvdd 0 we vref_source vmid_source phase_high phase_high phase_high phase_high phase_high phase_low phase_low d
+ tabrel_rig

* ELECTRODE
* The Faradaic current takes the DAC current away, so that we sits at vref and the
* source stays saturated; the control block trims it to the DAC current of the corner.
cdl we solution 100p
rct we solution 100meg
ifaradaic solution we dc -200n ac 1
rs solution ce 10k

* BENCH-ONLY DC PATH
* C1 and C2 leave the amplifier gate without a DC path in the integrate phase.
rgate_dc xnoise.xdut.xintegrator.g xnoise.xdut.vout 1t
* the first operating point starts from the integrate-phase levels
.nodeset v(we)=1.5 v(xnoise.xdut.vout)=1.65

.control
op
repeat 4
  let excess = (v(we) - v(xnoise.vref))/100e6
  let faradaic = @ifaradaic[dc] - excess
  alter ifaradaic dc = $&faradaic
  op
end
let we_offset_mv = 1e3*abs(v(we) - v(xnoise.vref))
let source_vds = abs(@n.xnoise.xdut.xdac.xmpa_src.nsg13_hv_pmos[vds])
let source_vdss = abs(@n.xnoise.xdut.xdac.xmpa_src.nsg13_hv_pmos[vdss])
let cascode_vds = abs(@n.xnoise.xdut.xdac.xmpc_src.nsg13_hv_pmos[vds])
let cascode_vdss = abs(@n.xnoise.xdut.xdac.xmpc_src.nsg13_hv_pmos[vdss])
let source_margin = source_vds - source_vdss
let cascode_margin = cascode_vds - cascode_vdss
let saturation_margin_mv = 1e3*(source_margin + (cascode_margin - source_margin)*(cascode_margin lt source_margin))
let faradaic_na = 1e9*@ifaradaic[dc]
print faradaic_na we_offset_mv saturation_margin_mv

* vectors stay with their plot, so the operating-point check travels as a variable
let valid = (we_offset_mv lt 10)*(saturation_margin_mv gt 0)
set operating_point_valid = $&valid
noise v(xnoise.xdut.vout) ifaradaic dec 20 100 10k
setplot previous
* 1 kHz is the 21st point of the sweep
let at_1k = frequency[20]
let input_noise = inoise_spectrum[20]
print at_1k
if abs(at_1k - 1k) < 1 and $operating_point_valid > 0
  let density_1k_pa = 1e12*input_noise
  print density_1k_pa
else
  echo "no valid operating point: we is more than 10 mV from vref or the source is out of saturation"
end
.endc
.end
