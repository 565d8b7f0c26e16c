Tabrel DAC currents against trim code, channel held in reset
.include ../rig.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 1.5
vvmid vmid_source 0 1.65
vce ce 0 1.5

* RESET STATE
* Every phase input low holds the channel as rst_n does: WE on vref, C1's plate on vmid,
* auto-zero, both DAC sources on their shunts.
vlow low 0 0
rlow low phase_low 100

* CHANNEL
* The rig is the first instance, as in the conversion decks, so that a mismatch sample draws
* the same devices here as there.
.param trim_plus=32 trim_minus=32
xchannel avdd dvdd 0 we vref_source vmid_source phase_low phase_low phase_low phase_low phase_low phase_low
+ phase_low d over tabrel_rig trimp={trim_plus} trimn={trim_minus}
cdl we solution 100p
rct we solution 100meg
rs solution ce 10k

* C1 OF THE CORNER
vcalibrate calibrate 0 dc 0 ac 1
xcalibrate calibrate 0 cap_cmim w=25.77u l=25.77u

.include ../../spice/tabrel_channel.spice

* Each code is set on both arrays at once. tabrel.characterise puts the shunt switches'
* current probes in place of PLUS_SHUNT_CURRENT and MINUS_SHUNT_CURRENT.
.control
foreach code 32 33 34 36 40 48 0 63
  alterparam trim_plus = $code
  alterparam trim_minus = $code
  reset
  op
  let iplus_na = 1e9*abs(PLUS_SHUNT_CURRENT)
  let iminus_na = 1e9*abs(MINUS_SHUNT_CURRENT)
  echo "trim $code iplus_na $&iplus_na iminus_na $&iminus_na"
end
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vcalibrate)))/(2*pi*1e6)
print c1
.endc
.end
