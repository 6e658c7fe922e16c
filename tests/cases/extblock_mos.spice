* a pair with no resistor, for the EXTBlock count of a block without rppd
.subckt pair vdd vss inp inn outp outn
xm1 outn inp t vss sg13_lv_nmos w=1u l=0.13u
xm2 outp inn t vss sg13_lv_nmos w=1u l=0.13u
xt t vss vss vss sg13_lv_nmos w=1u l=1u
.ends pair
