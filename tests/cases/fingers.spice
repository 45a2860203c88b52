.subckt pair a b g s vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=2u pre_layout=0
X2 b g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
Cw0 a b 1.5e-15
X4 a b cap_cmim l=8u w=8u
.ends pair
