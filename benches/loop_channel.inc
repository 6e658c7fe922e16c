* channel loads around the TIA as in fait_analog; the testbench places the bias and the TIA
xpost vdd 0 ref out outp outn s1p s1n vbn 0 vdd postamp
xdac vdd 0 b0 b1 b2 b3 b4 half s1p s1n vbn trim_dac
xdisc vdd 0 outp outn disc vbn vdd discriminator
xload count disc vdd 0 sg13g2_buf_1
cw_out out 0 15f
cw_ref ref 0 15f
cw_vbn vbn 0 30f
cw_vbp vbp 0 20f
cw_disc disc 0 5f
xref vdd iref reference
