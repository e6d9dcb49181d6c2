* pair, extracted by Magic
* Test case written by hand in the form of the extracted netlists
.subckt pair a b g h vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u
+ l=1u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=1u pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=2u pre_layout=0
X5 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X6 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=1u pre_layout=0
X7 a g b vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X8 a g b vss sg13_hv_nmos ad=2p pd=8u as=4p ps=12u w=4u l=1u ng=2 pre_layout=0
X9 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=30p ps=0.2m w=2u l=1u pre_layout=0
X10 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X11 a b vss rhigh l=10u w=1u
X12 a b vss rhigh l=10u w=1u
X13 a b cap_cmim w=5u l=5u
X14 a b cap_cmim w=5u l=5u
Cw0 a b 1e-15
Cw1 a vss 2.5e-16
Cw2 b g 3.25e-17
Cw3 g h 4e-18
Rfloat0 net_1 0 1e15
.ends pair
