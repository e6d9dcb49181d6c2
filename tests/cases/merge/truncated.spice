* pair, extracted by Magic
* Test case written by hand in the form of the extracted netlists
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
Cw0 a b 1e-15
