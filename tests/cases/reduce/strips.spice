* cell, extracted by Magic
.subckt cell vdd vss in out g
X0 out g vss vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=2u pre_layout=0
X1 vss g out vss sg13_hv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X2 out g vss vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=2u ng=2 pre_layout=0
X3 out g vss vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X5 in mid1 vss rhigh l=10u w=0.5u b=0
X6 mid2 mid1 vss rhigh l=10u w=0.5u b=0
X7 mid2 out vss rhigh l=20u w=0.5u b=0
C0 mid1 vss 3f
C1 mid2 in 0.03f
C2 in out 0.02f
C3 g out 0.01f
C4 in vdd 0.2f
C5 out in 0.05f
C6 float vdd 1f
Rfloat0 float 0 1e15
.ends cell
