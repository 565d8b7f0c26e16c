Tabrel with one supply absent: avdd at 0 with dvdd up, then dvdd at 0 with avdd up
.include rig.spice
.include ../build/control/tabrel_control.spice

* Two channels in one transient, each with its control as kit cells. Each holds the inputs
* that a chip holds while the other supply is absent: the clock stopped low, reset asserted
* and the settings low. The references, the counter-electrode drive, the fuses and iref come
* from avdd circuits, so they are at 0 while avdd is absent. The supply that is present rises
* over 2 us from an operating point with everything at 0, because an operating point with
* one supply absent did not converge.

* AVDD ABSENT
vavdd_a avdd_a 0 0
vdvdd_a dvdd_a 0 pwl(0 0 2u {dvdd})
vce_a ce_a 0 0
vlow_a low_a 0 0
xchannel_a avdd_a dvdd_a 0 we_a low_a low_a int_a rstwe_a rstp_a az_a up_a dn_a stb_a d_a over_a tabrel_rig
+ trimp=0 trimn=0 iref_steady=0 iref_start=1
xelectrode_a we_a ce_a randles iin=0
xcontrol_a low_a low_a low_a low_a low_a low_a low_a low_a low_a low_a
+ low_a low_a low_a low_a low_a low_a low_a low_a low_a d_a over_a int_a rstwe_a rstp_a az_a up_a dn_a stb_a
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_a6 code_a7 ready_a ovr_a dvdd_a 0 tabrel_control

* DVDD ABSENT
vavdd_b avdd_b 0 pwl(0 0 2u {vdd})
vdvdd_b dvdd_b 0 0
vvref_b vref_b 0 pwl(0 0 2u 1.5)
vvmid_b vmid_b 0 pwl(0 0 2u 1.65)
vce_b ce_b 0 pwl(0 0 2u 1.5)
vlow_b low_b 0 0
xchannel_b avdd_b dvdd_b 0 we_b vref_b vmid_b int_b rstwe_b rstp_b az_b up_b dn_b stb_b d_b over_b tabrel_rig
+ iref_steady=0 iref_start=2u
xelectrode_b we_b ce_b randles iin=0
xcontrol_b low_b low_b low_b low_b low_b low_b low_b low_b low_b low_b
+ low_b low_b low_b low_b low_b low_b low_b low_b low_b d_b over_b int_b rstwe_b rstp_b az_b up_b dn_b stb_b
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 code_b7 ready_b ovr_b dvdd_b 0 tabrel_control

* The kit cells stopped with "timestep too small" in the dvdd ramp at ss_cold at the sign-off's
* charge tolerance, so this deck runs at the tighter one, as the power deck does. With the
* window's clamp latch in the channel it stopped there again, with dvdd between 0.3 and 0.5 V,
* on ramps of 0.2, 2 and 10 us, and at tt on a 20 ns ramp: the unpowered avdd circuits leave
* their nodes on leakage alone. rshunt puts 1 Tohm from every node to ground, 1 pA at 1 V,
* which adds about 3 nA to the dvdd current of the whole channel at ss_cold.
.option chgtol=1e-14 rshunt=1e12
* The sign-off runs KLU; on this deck it ran past 16 minutes at ss_cold and ff_hot where
* Sparse 1.3 took about 3, so this deck takes Sparse 1.3.
.options sparse

.save i(vavdd_a) i(vdvdd_a) i(vavdd_b) i(vdvdd_b)
+ v(xchannel_a.xdut.xcomparator.q) v(xchannel_a.xdut.xcomparator.qb)

.control
tran 10n 60u 0 500n
* iref is in by 12 us and the bias starts in about 35 us after it, so the currents are
* averaged over the last 10 us
meas tran dvdd_a avg i(vdvdd_a) from=50u to=60u
meas tran avdd_b avg i(vavdd_b) from=50u to=60u
meas tran q_a find v(xchannel_a.xdut.xcomparator.q) at=60u
meas tran qb_a find v(xchannel_a.xdut.xcomparator.qb) at=60u
let dvdd_alone_ua = -1e6*dvdd_a
let avdd_alone_ua = -1e6*avdd_b
print dvdd_alone_ua avdd_alone_ua q_a qb_a
.endc
.end
