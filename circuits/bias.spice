* FAIT bias: weak-inversion beta multiplier, PTAT over rppd
.subckt bias vdd vss vbp vbn ithr sb sbb

* core at 5 uA
* pair near weak inversion (0.2 uA/um); the 1:8 ratio sets dVgs = n Vt ln 8
xn1 nc nc vss vss sg13_lv_nmos w=25u l=1u ng=5
xn2a n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2b n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2c n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2d n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2e n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2f n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2g n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
xn2h n2d nc src vss sg13_lv_nmos w=25u l=1u ng=5
* cascode holds the drains of the 1:8 pair apart from vbp: in weak inversion their DIBL
* alone moved the current 7% over the supply range
xncas vbp vcas n2d vss sg13_lv_nmos w=20u l=0.5u
xp5 vcas vbp vdd vdd sg13_lv_pmos w=8u l=2u
xncb vcas vcas vss vss sg13_lv_nmos w=1u l=1u
* 13 kOhm sets 5 uA at tt
xr1 src vss vss rppd w=1u l=48u

* pmos mirror; 4u/2u at 5 uA, so 8u/2u is the 10 uA unit of every vbp mirror
xp1 nc vbp vdd vdd sg13_lv_pmos w=4u l=2u
xp2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
* vbp decoupling against supply steps
xcp vbp vdd cap_cmim w=10u l=10u

* start-up: st is pulled up weakly and pulls vbp down until the core conducts; the pull-up's
* gate is sb, so standby turns it off
xps st sb vdd vdd sg13_lv_pmos w=0.15u l=20u
xns st nc vss vss sg13_lv_nmos w=10u l=1u ng=2
xnk vbp st vss vss sg13_lv_nmos w=1u l=1u

* nmos reference for vbn, 2u/1u at 10 uA
xp3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u
xn3 vbn vbn vss vss sg13_lv_nmos w=2u l=1u

* threshold current into the replica input
xp4 ithr vbp vdd vdd sg13_lv_pmos w=8u l=2u

* standby (sb high, sbb low): every mirror gate goes to the rail that turns it off, so no
* 1/t decay through the diodes is left, and the start-up node is held low so that xnk does not
* fight the vbp pull-up; minimum-length switches, because none carries a bias current
xsbp vbp sbb vdd vdd sg13_lv_pmos w=1u l=0.13u $ vbp to the supply, 10 ns into the decoupling MIM
xsbn vbn sb vss vss sg13_lv_nmos w=1u l=0.13u $ vbn to ground
xsbc nc sb vss vss sg13_lv_nmos w=1u l=0.13u $ core gate to ground, so the 1:8 pair draws nothing through the cascode from vbp
xsbs st sb vss vss sg13_lv_nmos w=0.5u l=0.13u $ start-up node to ground; xps is off, so this carries only its charge
.ends bias
