* a netlist with no subcircuit
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
