.subckt tabrel_dac avdd vss iref vn we vref up upb dn dnb rstwe rstweb tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ x vout g az azb

* NMOS REFERENCE
* The drop across xrn lifts the cascode gate (the iref pin, also vcn of tabrel_bias) above vn.
* It holds every mirror drain near 0.45 V and leaves the sink 0.6 V of compliance.
* Each mirror pairs a main device, drawn as four 0.92 um strips, with slices of 8.3% of Iref
* (trim bit 5, the split unit and their twins). The main devices are written with ng=4,
* because a 0.92 um strip carries another current per width than one 3.68 um device, and
* the slices are sized by current against the strips.
xrn iref vn vss rhigh w=0.5u l=500u b=0 $ about 1.48 Meg with the kit's effective width
xmnc_ref vn iref nref vss sg13_hv_nmos w=2u l=1u $ cascode, holds the mirror drains near 0.45 V
xmna_ref nref vn vss vss sg13_hv_nmos w=3.68u l=80u ng=4 $ long L, gm/Id near 6 for noise and matching
xmnb_ref nref vn vss vss sg13_hv_nmos w=0.6u l=134u $ 16.6 nA slice, twin of trim bit 5

* PMOS REFERENCE
xmnc_feed vcp iref nfeed vss sg13_hv_nmos w=2u l=1u $ cascode of the feed branch
xmna_feed nfeed vn vss vss sg13_hv_nmos w=3.68u l=80u ng=4 $ copy of the NMOS reference, 200 nA into the PMOS reference
xmnb_feed nfeed vn vss vss sg13_hv_nmos w=0.6u l=134u $ 16.6 nA slice, as in the reference
xrp vp vcp vss rhigh w=0.5u l=500u b=0 $ as xrn
xmpc_ref vp vcp pref avdd sg13_hv_pmos w=4u l=1u $ PMOS cascode
xmpa_ref pref vp avdd avdd sg13_hv_pmos w=3.68u l=40u ng=4 $ long L, gm/Id near 5
xmpb_ref pref vp avdd avdd sg13_hv_pmos w=0.68u l=84u $ 16.6 nA slice, twin of trim bit 5

* +IREF SOURCE
xmpa_src xp vp avdd avdd sg13_hv_pmos w=3.68u l=40u ng=4 $ copy of xmpa_ref, the +Iref source
xmpc_src sp vcp xp avdd sg13_hv_pmos w=4u l=1u $ cascode, saturated for we from 1.2 to 1.8 V

* +IREF TRIM
* Bit 5 and the split unit set the 31 to 32 step where the search lands, so they have
* four times the area of a plain 16 nA device to keep that step monotonic under mismatch.
xmpt5 pt5 vp avdd avdd sg13_hv_pmos w=0.68u l=84u $ trim bit 5, twin of xmpb_ref
xmps5 xp tpb5 pt5 avdd sg13_hv_pmos w=0.3u l=0.45u $ bit switch, minimum size
* Bits 4 to 0 split a second slice over 32 equal legs, which keeps the gate area on vp
* small so that the mirror settles within the start-up window. Unselected legs dump to vss.
xmptl ptl vp avdd avdd sg13_hv_pmos w=0.68u l=84u $ 16.6 nA unit split by bits 4 to 0
xmpl4 pg4 vcp ptl avdd sg13_hv_pmos w=16u l=4u ng=16 $ 16 of 32 legs
xmpl3 pg3 vcp ptl avdd sg13_hv_pmos w=8u l=4u ng=8 $ 8 of 32 legs
xmpl2 pg2 vcp ptl avdd sg13_hv_pmos w=4u l=4u ng=4 $ 4 of 32 legs
xmpl1 pg1 vcp ptl avdd sg13_hv_pmos w=2u l=4u ng=2 $ 2 of 32 legs
xmpl0 pg0 vcp ptl avdd sg13_hv_pmos w=1u l=4u ng=1 $ 1 of 32 legs
xmpldump vss vcp ptl avdd sg13_hv_pmos w=1u l=4u ng=1 $ always dumped
xmps4 sp tpb4 pg4 avdd sg13_hv_pmos w=0.3u l=0.45u $ bit switch, minimum size
xmpd4 pg4 tpb4 vss vss sg13_hv_nmos w=0.3u l=0.45u $ dump switch, minimum size
xmps3 sp tpb3 pg3 avdd sg13_hv_pmos w=0.3u l=0.45u $ bit switch
xmpd3 pg3 tpb3 vss vss sg13_hv_nmos w=0.3u l=0.45u $ dump switch
xmps2 sp tpb2 pg2 avdd sg13_hv_pmos w=0.3u l=0.45u $ bit switch
xmpd2 pg2 tpb2 vss vss sg13_hv_nmos w=0.3u l=0.45u $ dump switch
xmps1 sp tpb1 pg1 avdd sg13_hv_pmos w=0.3u l=0.45u $ bit switch
xmpd1 pg1 tpb1 vss vss sg13_hv_nmos w=0.3u l=0.45u $ dump switch
xmps0 sp tpb0 pg0 avdd sg13_hv_pmos w=0.3u l=0.45u $ bit switch
xmpd0 pg0 tpb0 vss vss sg13_hv_nmos w=0.3u l=0.45u $ dump switch

* trim bit inverters
xmpi5 tpb5 tp5 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ static trim inverter, minimum size
xmni5 tpb5 tp5 vss vss sg13_hv_nmos w=0.3u l=0.45u $ static trim inverter, minimum size
xmpi4 tpb4 tp4 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ static trim inverter
xmni4 tpb4 tp4 vss vss sg13_hv_nmos w=0.3u l=0.45u $ static trim inverter
xmpi3 tpb3 tp3 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ static trim inverter
xmni3 tpb3 tp3 vss vss sg13_hv_nmos w=0.3u l=0.45u $ static trim inverter
xmpi2 tpb2 tp2 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ static trim inverter
xmni2 tpb2 tp2 vss vss sg13_hv_nmos w=0.3u l=0.45u $ static trim inverter
xmpi1 tpb1 tp1 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ static trim inverter
xmni1 tpb1 tp1 vss vss sg13_hv_nmos w=0.3u l=0.45u $ static trim inverter
xmpi0 tpb0 tp0 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ static trim inverter
xmni0 tpb0 tp0 vss vss sg13_hv_nmos w=0.3u l=0.45u $ static trim inverter

* -IREF SINK
xmna_snk xn vn vss vss sg13_hv_nmos w=3.68u l=80u ng=4 $ copy of xmna_ref, the -Iref sink
xmnc_snk sn iref xn vss sg13_hv_nmos w=2u l=1u $ cascode, saturated for we from 1.2 to 1.8 V

* -IREF TRIM
* same split as the +Iref trim, unselected legs dump to avdd
xmnt5 nt5 vn vss vss sg13_hv_nmos w=0.6u l=134u $ trim bit 5, twin of xmnb_ref
xmns5 xn tn5 nt5 vss sg13_hv_nmos w=0.3u l=0.45u $ bit switch, minimum size
xmntl ntl vn vss vss sg13_hv_nmos w=0.6u l=134u $ 16.6 nA unit split by bits 4 to 0
xmnl4 ng4 iref ntl vss sg13_hv_nmos w=16u l=4u ng=16 $ 16 of 32 legs
xmnl3 ng3 iref ntl vss sg13_hv_nmos w=8u l=4u ng=8 $ 8 of 32 legs
xmnl2 ng2 iref ntl vss sg13_hv_nmos w=4u l=4u ng=4 $ 4 of 32 legs
xmnl1 ng1 iref ntl vss sg13_hv_nmos w=2u l=4u ng=2 $ 2 of 32 legs
xmnl0 ng0 iref ntl vss sg13_hv_nmos w=1u l=4u ng=1 $ 1 of 32 legs
xmnldump avdd iref ntl vss sg13_hv_nmos w=1u l=4u ng=1 $ always dumped
xmns4 sn tn4 ng4 vss sg13_hv_nmos w=0.3u l=0.45u $ bit switch
xmnd4 ng4 tn4 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ dump switch
xmns3 sn tn3 ng3 vss sg13_hv_nmos w=0.3u l=0.45u $ bit switch
xmnd3 ng3 tn3 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ dump switch
xmns2 sn tn2 ng2 vss sg13_hv_nmos w=0.3u l=0.45u $ bit switch
xmnd2 ng2 tn2 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ dump switch
xmns1 sn tn1 ng1 vss sg13_hv_nmos w=0.3u l=0.45u $ bit switch
xmnd1 ng1 tn1 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ dump switch
xmns0 sn tn0 ng0 vss sg13_hv_nmos w=0.3u l=0.45u $ bit switch
xmnd0 ng0 tn0 avdd avdd sg13_hv_pmos w=0.3u l=0.45u $ dump switch

* STEERING
xmpu we upb sp avdd sg13_hv_pmos w=0.3u l=0.45u $ minimum size for edge charge on we
xmpus vref up sp avdd sg13_hv_pmos w=0.3u l=0.45u $ shunt switch, matches xmpu
xmnd we dn sn vss sg13_hv_nmos w=0.3u l=0.45u $ minimum size for edge charge on we
xmnds vref dnb sn vss sg13_hv_nmos w=0.3u l=0.45u $ shunt switch, matches xmnd

* WE RESET
* The N to P ratio cancels most of the opening charge. The PMOS leaks into we by GIDL
* while its gate sits at avdd (14 pA at ff_hot), so it is kept no wider than 500 Ohm needs.
xmnr we rstwe vref vss sg13_hv_nmos w=14u l=0.45u $ 320 Ohm worst case at ss_cold
xmpr we rstweb vref avdd sg13_hv_pmos w=36u l=0.4u $ N to P ratio cancels the opening charge

* AMPLIFIER GATE
* The input device, C2 and the auto-zero switch are placed here so that the whole gate
* net g is drawn. Pin g is left open in the channel and serves the benches' DC paths.
xin x g vss vss sg13_hv_nmos w=88u l=1.5u ng=11 $ weak inversion for gm/Id
xc2 g we cap_cmim w=25.77u l=25.77u $ 1 pF, bottom plate on we so that no substrate parasitic loads g

* AUTO-ZERO SWITCH
* A PMOS would be off at the 0.55 V trip point, so the switch is an NMOS with a
* dummy on the gate side. The dummy is 0.3/0.48 of its width, not half, because more
* than half of the channel charge goes to the gate side with 1 ns edges. Retune it
* against the release charge of the block testbench if the az edges change.
xsaz g az vout vss sg13_hv_nmos w=0.48u l=0.45u ng=1 $ minimum NMOS, the trip point is too low for a PMOS
xdaz g azb g vss sg13_hv_nmos w=0.31u l=0.45u ng=1 $ dummy sized by the release charge, not half
.ends tabrel_dac
