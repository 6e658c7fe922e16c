* a finger with a multiplier, which the merge does not expect
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u m=2
.ends cell
