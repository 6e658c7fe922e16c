* matched-pair capacitance: out 13 fF, rout 14.5 fF, s1p 5 fF, s1n 6 fF
.subckt tia vdd vss in base out ref iref ref_en vbp ithr rbase
C1 out vss 10f
C2 rout vss 1.2e-14
C3 out rout 2fF
C4 rout vdd 0.0005p
X1 out base vss vss npn13G2 Nx=1
C5 out
+ vdd 1e-15
R1 rout 0 1e15
.ends tia

.subckt postamp vdd vss inp inn outp outn s1p s1n vbn
* a net of the same name in another cell, which must not add to tia's out
C9 out vss 100f
Cw0 s1p 0 4e-15
Cw1 s1n vss 5.0e-15
Cw2 s1p s1n 1f
Cw3 s1p s1p 3f
.ends postamp
