* a width that is no number
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5x l=1u pre_layout=0
.ends cell
