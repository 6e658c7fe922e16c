* two fingers of one device with their ends swapped, a dummy, a longer finger, a MIM and a wire
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=5u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 a b cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends cell
