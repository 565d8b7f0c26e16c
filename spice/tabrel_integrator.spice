* The input device, C2 and the auto-zero switch sit in tabrel_dac, so that the whole
* amplifier-gate net is drawn. Pin x is the input device's drain.
.subckt tabrel_integrator avdd vss we vmid vout ib x rstp rstpb int intb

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
xinc vout vbnc x vss sg13_hv_nmos w=44u l=3u ng=11               $ long L for gain at the trip point
xldc vout vbpc y avdd sg13_hv_pmos w=11u l=2u ng=11 $ cascode, L for output resistance
xld y ib avdd avdd sg13_hv_pmos w=11u l=4u ng=11                $ 2.2 uA, eleven units

* INTEGRATING CAPACITOR
xc1 we p cap_cmim w=25.77u l=25.77u                              $ 1 pF, bottom plate on we

* PLATE SWITCHES
xsint p int vout vss sg13_hv_nmos w=1u l=0.45u ng=1 $ transmission gate, vout spans 0.9 to 2.4 V
xsintp p intb vout avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal on-resistance
xsrst p rstp vmid vss sg13_hv_nmos w=1u l=0.45u ng=1 $ transmission gate to vmid
xsrstp p rstpb vmid avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS width for equal on-resistance

* WIRES
cwvout vout vss 10f                                              $ wire
cwp p vss 5f                                                     $ wire and bottom plate
cwwe we vss 5f                                                   $ wire and bottom plate
cwx x vss 2f                                                     $ wire to the input device in tabrel_dac

.ends tabrel_integrator
