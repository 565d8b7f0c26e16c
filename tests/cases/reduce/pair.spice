* pair, extracted by Magic
.subckt pair vdd vss in out
X0 out in mid vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X1 mid in out vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X2 out in mid vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X3 mid bias vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=1u pre_layout=0
X4 bias bias vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=1u pre_layout=0
X5 vdd r1 vss rhigh l=50u w=0.5u b=0
X6 r2 r1 vss rhigh l=50u w=0.5u b=0
X7 r2 bias vss rhigh l=50u w=0.5u b=0
C0 r1 vss 2f
C1 r2 in 0.05f
C2 out vss 20f
C3 in out 0.5f
C4 mid vss 2f
.ends pair
