* two rppd loads and a pair, for the EXTBlock count
.subckt pair vdd vss inp inn outp outn
xr1 vdd outn vss rppd w=1u
+ l=4u
xr2 vdd outp vss rppd w=1u l=4u
xm1 outn inp t vss sg13_lv_nmos w=1u l=0.13u
xt t vss vss vss sg13_lv_nmos w=1u l=1u
.ends pair
