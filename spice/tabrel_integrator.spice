.subckt tabrel_integrator avdd vss we vmid vout ib az azb rstp rstpb int intb
xcore avdd vss we vmid vout ib az azb rstp rstpb int intb g g tabrel_integrator_core
.ends tabrel_integrator

* The amplifier gate (gate) and the C2 plate with its auto-zero switch (sum) are one
* net, g, in the block. They are separate pins here only so that the stability
* testbench can break the loop between them.
.subckt tabrel_integrator_core avdd vss we vmid vout ib az azb rstp rstpb int intb gate sum

* BIAS
* The 0.4 uA sunk from ib runs through a cascoded replica of the load, whose gate is ib.
xpref replica ib avdd avdd sg13_hv_pmos w=2u l=4u ng=2            $ two load units
xprefc ib vbpc replica avdd sg13_hv_pmos w=2u l=2u ng=2            $ two cascode units
xpn vbnc ib avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1              $ 0.1 uA
* Long, narrow diodes sit about 0.3 V beyond the cascodes' gate-source voltage and
* track their thresholds, so the input and load keep their saturation margin at
* every corner. xpn is left without a cascode so that the bias cannot rest at zero.
xnb vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=20u ng=1 $ long L sets vbnc one threshold plus 0.3 V
xnpc vbpc vbnc vss vss sg13_hv_nmos w=0.5u l=20u ng=1            $ 0.1 uA
xpb vbpc vbpc avdd avdd sg13_hv_pmos w=0.5u l=24u ng=1 $ long L sets vbpc for the load cascode

* AMPLIFIER
xin x gate vss vss sg13_hv_nmos w=88u l=1.5u ng=11               $ weak inversion for gm/Id
xinc vout vbnc x vss sg13_hv_nmos w=44u l=3u ng=11               $ long L for gain at the trip point
xldc vout vbpc y avdd sg13_hv_pmos w=11u l=2u ng=11 $ cascode, L for output resistance
xld y ib avdd avdd sg13_hv_pmos w=11u l=4u ng=11                $ 2.2 uA, eleven units

* CAPACITORS
* Bottom plates go to we and p, never to the gate, so no substrate parasitic loads the gate.
xc2 sum we cap_cmim w=25.77u l=25.77u                            $ 1 pF
xc1 we p cap_cmim w=25.77u l=25.77u                              $ 1 pF

* AUTO-ZERO SWITCH
* A PMOS would be off at the 0.55 V trip point, so the switch is an NMOS with a
* dummy on the gate side. The dummy is 0.3/0.48 of its width, not half, because more
* than half of the channel charge goes to the gate side with 1 ns edges. Retune it
* against the release charge of the block testbench if the az edges change.
xsaz sum az vout vss sg13_hv_nmos w=0.48u l=0.45u ng=1 $ minimum NMOS, the trip point is too low for a PMOS
xdaz sum azb sum vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ dummy sized by the release charge, not half

* PLATE SWITCHES
xsint p int vout vss sg13_hv_nmos w=1u l=0.45u ng=1 $ transmission gate, vout spans 0.9 to 2.4 V
xsintp p intb vout avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal on-resistance
xsrst p rstp vmid vss sg13_hv_nmos w=1u l=0.45u ng=1 $ transmission gate to vmid
xsrstp p rstpb vmid avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal on-resistance

* WIRES
cwvout vout vss 10f                                              $ wire
cwp p vss 5f                                                     $ wire and bottom plate
cwwe we vss 5f                                                   $ wire and bottom plate
cwg sum vss 1f                                                   $ wire

.ends tabrel_integrator_core
