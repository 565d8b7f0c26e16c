Tabrel noise: input-referred current noise at 1 kHz in the integrate phase, estimate from .noise
.include rig.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 1.5
vvmid vmid_source 0 1.65
vce ce 0 1.5

* INTEGRATE PHASE WITH ONE DAC SOURCE ON WE
* The run starts with +Iref on we and then swaps to -Iref.
vhi hi 0 {dvdd}
vlo lo 0 0
vup up_level 0 {dvdd}
vdn dn_level 0 0
rhi hi phase_high 100
rlo lo phase_low 100
rup up_level up_drive 100
rdn dn_level dn_drive 100
xnoise avdd dvdd 0 we vref_source vmid_source phase_high phase_high phase_high phase_high up_drive dn_drive phase_low d over
+ tabrel_rig

* ELECTRODE
* The Faradaic current takes the DAC current away, so that we sits at vref and the
* source stays saturated. The .control section trims it to the DAC current of the corner.
cdl we solution 100p
rct we solution 100meg
ifaradaic solution we dc -200n ac 1
rs solution ce 10k

* BENCH-ONLY SERVO
* C1 and C2 leave the amplifier gate without a DC path in the integrate phase. The servo
* holds vout at vmid, the middle of its integrate-phase range, as in the stability bench,
* and the 1e18 H choke keeps it out of the noise analysis.
eservo servo 0 vol='0.6 + 0.3*tanh(300*(v(xnoise.xdut.vout) - v(xnoise.vmid)))'
lservo servo xnoise.xdut.g 1e18
* SOURCE REPLICAS
* The DAC lies in the drawn core, whose extracted devices have other names, so bench-only
* replicas at the source and cascode terminal voltages give their saturation margins.
epsource psource 0 xnoise.xdut.xdac.xp 0 1
epgate pgate 0 xnoise.xdut.xdac.vp 0 1
epcascode pcascode 0 xnoise.xdut.xdac.sp 0 1
epcasgate pcasgate 0 xnoise.xdut.xdac.vcp 0 1
xpsource psource pgate avdd avdd sg13_hv_pmos w=3.68u l=40u
xpcascode pcascode pcasgate psource avdd sg13_hv_pmos w=4u l=1u
ensource nsource 0 xnoise.xdut.xdac.xn 0 1
engate ngate 0 xnoise.xdut.vn 0 1
encascode ncascode 0 xnoise.xdut.xdac.sn 0 1
encasgate ncasgate 0 xnoise.iref 0 1
xnsource nsource ngate 0 0 sg13_hv_nmos w=3.68u l=80u
xncascode ncascode ncasgate nsource 0 sg13_hv_nmos w=2u l=1u
* No nodeset on we: we hangs on 100 Mohm, and a hint there stopped the first operating
* point at ss_cold (gmin and source stepping failed, the transient fallback lost the servo).
* BENCH-ONLY LATCH STATE
* The window's clamp latch holds either state while int is high, and the operating point
* settled in the set state, which closes the WE switch. In a chip int is low before every
* integration, so 1 kohm to vss holds the latch's output in that reset state here.
vlatch latch_reset 0 0
rlatch latch_reset xnoise.xdut.xwindow.q 1k
.nodeset v(xnoise.xdut.vout)=1.65 v(xnoise.xdut.g)=0.55 v(servo)=0.55

* MATRIX SOLVER
* The sign-off runs KLU, with which ngspice runs no .noise analysis ("Noise simulation is not
* (yet) supported with 'option KLU'") and refuses nodesets such as the ones above, so this
* deck takes Sparse 1.3.
.options sparse

.control
* +IREF ON WE
op
repeat 4
  let excess = (v(we) - v(xnoise.vref))/100e6
  let faradaic = @ifaradaic[dc] - excess
  alter ifaradaic dc = $&faradaic
  op
end
let we_offset_plus_mv = 1e3*abs(v(we) - v(xnoise.vref))
let vout_plus = v(xnoise.xdut.vout)
let faradaic_plus_na = 1e9*@ifaradaic[dc]
let source_margin = abs(@n.xpsource.nsg13_hv_pmos[vds]) - abs(@n.xpsource.nsg13_hv_pmos[vdss])
let cascode_margin = abs(@n.xpcascode.nsg13_hv_pmos[vds]) - abs(@n.xpcascode.nsg13_hv_pmos[vdss])
let saturation_margin_plus_mv = 1e3*(source_margin + (cascode_margin - source_margin)*(cascode_margin lt source_margin))
print faradaic_plus_na we_offset_plus_mv vout_plus saturation_margin_plus_mv
let valid = (we_offset_plus_mv lt 10)*(saturation_margin_plus_mv gt 0)*(abs(vout_plus - v(xnoise.vmid)) lt 0.01)
set valid_plus = $&valid
noise v(xnoise.xdut.vout) ifaradaic dec 20 100 10k
setplot previous
* 1 kHz is the 21st point of the sweep
let at_1k_plus = frequency[20]
let density_plus_pa = 1e12*inoise_spectrum[20]
print at_1k_plus density_plus_pa
* the spectrum at 100 Hz, 316 Hz, 3.16 kHz and 10 kHz, for the datasheet
let density_plus_100_pa = 1e12*inoise_spectrum[0]
let density_plus_316_pa = 1e12*inoise_spectrum[10]
let density_plus_3k16_pa = 1e12*inoise_spectrum[30]
let density_plus_10k_pa = 1e12*inoise_spectrum[40]
print density_plus_100_pa density_plus_316_pa density_plus_3k16_pa density_plus_10k_pa
set frequency_plus = $&at_1k_plus
set density_plus = $&density_plus_pa
setplot op1

* -IREF ON WE
alter vup dc = 0
alter vdn dc = $&v(dvdd)
alter ifaradaic dc = 200n
op
repeat 4
  let excess = (v(we) - v(xnoise.vref))/100e6
  let faradaic = @ifaradaic[dc] - excess
  alter ifaradaic dc = $&faradaic
  op
end
let we_offset_minus_mv = 1e3*abs(v(we) - v(xnoise.vref))
let vout_minus = v(xnoise.xdut.vout)
let faradaic_minus_na = 1e9*@ifaradaic[dc]
let source_margin = @n.xnsource.nsg13_hv_nmos[vds] - @n.xnsource.nsg13_hv_nmos[vdss]
let cascode_margin = @n.xncascode.nsg13_hv_nmos[vds] - @n.xncascode.nsg13_hv_nmos[vdss]
let saturation_margin_minus_mv = 1e3*(source_margin + (cascode_margin - source_margin)*(cascode_margin lt source_margin))
print faradaic_minus_na we_offset_minus_mv vout_minus saturation_margin_minus_mv
let valid = (we_offset_minus_mv lt 10)*(saturation_margin_minus_mv gt 0)*(abs(vout_minus - v(xnoise.vmid)) lt 0.01)
set valid_minus = $&valid
noise v(xnoise.xdut.vout) ifaradaic dec 20 100 10k
setplot previous
let at_1k_minus = frequency[20]
let density_minus_pa = 1e12*inoise_spectrum[20]
print at_1k_minus density_minus_pa
* the spectrum at 100 Hz, 316 Hz, 3.16 kHz and 10 kHz, for the datasheet
let density_minus_100_pa = 1e12*inoise_spectrum[0]
let density_minus_316_pa = 1e12*inoise_spectrum[10]
let density_minus_3k16_pa = 1e12*inoise_spectrum[30]
let density_minus_10k_pa = 1e12*inoise_spectrum[40]
print density_minus_100_pa density_minus_316_pa density_minus_3k16_pa density_minus_10k_pa
set frequency_minus = $&at_1k_minus
set density_minus = $&density_minus_pa

* FIGURE
* The worse polarity is the figure, and only where both operating points hold.
if abs($frequency_plus - 1k) < 1 and abs($frequency_minus - 1k) < 1 and $valid_plus > 0 and $valid_minus > 0
  let density_1k_pa = $density_plus + ($density_minus - $density_plus)*($density_minus gt $density_plus)
  print density_1k_pa
else
  echo "no valid operating point: we is more than 10 mV from vref, vout is more than 10 mV from vmid, or a source is out of saturation"
end
.endc
.end
