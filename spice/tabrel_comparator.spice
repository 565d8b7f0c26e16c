.subckt tabrel_comparator avdd dvdd vss vin vmid ib stb stbb d

* BIAS
xmpb ib ib avdd avdd sg13_hv_pmos w=1u l=4u $ diode for the 0.2 uA from ib
xmpt tail ib avdd avdd sg13_hv_pmos w=2u l=4u $ 0.4 uA tail for 200 ns overload recovery

* PREAMPLIFIER
xmp1 p1 vin tail avdd sg13_hv_pmos w=4u l=1u $ input pair, W for offset and gain
xmp2 p2 vmid tail avdd sg13_hv_pmos w=4u l=1u $ matches xmp1
xmn3 p1 p1 vss vss sg13_hv_nmos w=0.6u l=1u $ diode load, gain near 2
xmn4 p2 p2 vss vss sg13_hv_nmos w=0.6u l=1u $ matches xmn3
xmn5 p1 p2 vss vss sg13_hv_nmos w=0.3u l=1u $ half-strength cross pair, gain near 2 without hysteresis
xmn6 p2 p1 vss vss sg13_hv_nmos w=0.3u l=1u $ matches xmn5

* INTEGRATING STAGE
xmn7 y1 p1 foot vss sg13_hv_nmos w=0.6u l=1u $ mirrors p1 into the integrating stage
xmn8 y2 p2 foot vss sg13_hv_nmos w=0.6u l=1u $ matches xmn7
xmnf foot stb vss vss sg13_hv_nmos w=1u l=0.45u $ foot, wide enough to leave the mirror current alone
xmpr1 y1 stb avdd avdd sg13_hv_pmos w=0.3u l=0.4u $ precharge, minimum size
xmpr2 y2 stb avdd avdd sg13_hv_pmos w=0.3u l=0.4u $ matches xmpr1

* LATCH
* Each side is fed only through its injector, so the latch cannot fire before
* one of y1 and y2 has fallen a threshold below avdd.
xmpi1 h1 y1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u $ injector, starts the latch once y1 falls
xmpi2 h2 y2 avdd avdd sg13_hv_pmos w=0.6u l=0.4u $ matches xmpi1
xmpl1 o1 o2 h1 avdd sg13_hv_pmos w=0.6u l=0.4u $ latch PMOS
xmpl2 o2 o1 h2 avdd sg13_hv_pmos w=0.6u l=0.4u $ matches xmpl1
xmnl1 o1 o2 vss vss sg13_hv_nmos w=0.6u l=0.45u $ latch NMOS
xmnl2 o2 o1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ matches xmnl1
xmno1 o1 stbb vss vss sg13_hv_nmos w=0.3u l=0.45u $ latch reset, minimum size
xmno2 o2 stbb vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches xmno1
xmnh1 h1 stbb vss vss sg13_hv_nmos w=0.3u l=0.45u $ clears the last decision from the injector nodes
xmnh2 h2 stbb vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches xmnh1

* LATCH NODE CAPACITANCE
* The latch and injector nodes float once the reset devices let go, and with only about
* 0.5 fF each the falling stbb pulled them 0.2 to 0.3 V below vss. Their charge then stayed
* far under the charge tolerance, so the transient stepped across the regeneration and
* stopped with "timestep too small". A PMOS gate to avdd gives each about 5 fF over the
* whole swing.
xmco1 avdd o1 avdd avdd sg13_hv_pmos w=1u l=1u $ node capacitance, 5 fF
xmco2 avdd o2 avdd avdd sg13_hv_pmos w=1u l=1u $ matches xmco1
xmch1 avdd h1 avdd avdd sg13_hv_pmos w=1u l=1u $ node capacitance, 5 fF
xmch2 avdd h2 avdd avdd sg13_hv_pmos w=1u l=1u $ matches xmch1

* OUTPUT LATCH ON DVDD
* One inverter isolates the latch from the set devices, whose Miller charge would otherwise
* favour the previous decision. The set devices are PMOS pull-ups from dvdd, so the
* inverted latch outputs drive them directly and both stay off while the latch is reset.
xmpu1 u1 o1 avdd avdd sg13_hv_pmos w=0.3u l=0.4u $ isolating inverter, minimum size
xmnu1 u1 o1 vss vss sg13_hv_nmos w=0.3u l=0.45u $ isolating inverter, minimum size
xmpu2 u2 o2 avdd avdd sg13_hv_pmos w=0.3u l=0.4u $ matches xmpu1
xmnu2 u2 o2 vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches xmnu1
xmps sq u1 dvdd dvdd sg13_hv_pmos w=8u l=0.4u $ set, overrides the keeper with 1.08 V of drive at ss_cold
xmpr sqb u2 dvdd dvdd sg13_hv_pmos w=8u l=0.4u $ reset, matches xmps
* With avdd absent u1 and u2 sit at 0 and would turn both set devices on against the
* keepers, so each set path passes an NMOS gated by avdd.
xmns q avdd sq vss sg13_hv_nmos w=2u l=0.45u $ opens the set path without avdd; 1.9 V of drive at ss_cold
xmnr qb avdd sqb vss sg13_hv_nmos w=2u l=0.45u $ matches xmns
xmlp1 q qb dvdd dvdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, overridden by the set and reset devices
xmln1 q qb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper
xmlp2 qb q dvdd dvdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
xmln2 qb q vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper
xmlp3 d qb dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u $ output inverter, drives one kit buffer
xmln3 d qb vss vss sg13_lv_nmos w=0.4u l=0.13u $ output inverter

* WIRE
cw1 vin vss 2f $ wire
cw2 d vss 2f $ wire
.ends tabrel_comparator
