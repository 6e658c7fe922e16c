* an instance line cut short
.subckt pair vdd vss outp outn
xr1 vdd outn vss rppd w=1u l=4u
xr2 rppd
.ends pair
