.subckt tabrel_bias avdd vss vn ibamp ibcmp vcn

* Short mirrors keep the gate load on vn small, because vn settles through the 1.3 uS of the
* reference diode at start-up. Their 1% spread only scales the consumers' bias.

* INTEGRATOR BIAS, 0.4 UA
xmnc_amp ibamp vcn xamp vss sg13_hv_nmos w=4u l=1u $ cascode, gate on the iref pin
xmn_amp1 xamp vn vss vss sg13_hv_nmos w=1.13u l=20u $ 0.2 uA, short L keeps vn lightly loaded
xmn_amp2 xamp vn vss vss sg13_hv_nmos w=1.13u l=20u $ second 0.2 uA unit

* COMPARATOR BIAS, 0.2 UA
xmnc_cmp ibcmp vcn xcmp vss sg13_hv_nmos w=2u l=1u $ cascode, gate on the iref pin
xmn_cmp xcmp vn vss vss sg13_hv_nmos w=1.13u l=20u $ 0.2 uA unit

* WIRES
cw_vn vn vss 20f $ wire
cw_vcn vcn vss 20f $ wire
.ends tabrel_bias
