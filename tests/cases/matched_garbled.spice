* a capacitor value cut short in the post-amplifier
.subckt postamp vdd vss inp inn outp outn s1p s1n vbn
Cw0 s1p vss 4e-15
Cw1 s1n vss 5.0e-
Cw2 s1p s1n 1f
.ends postamp
