* FAIT channel top level
.include fait_logic.spice

* analog channel: trim code, reference enable and half-unit select come in as logic levels
.subckt fait_analog vdd vss in iref ref_en b4 b3 b2 b1 b0 half disc standby
* standby, high to turn every current off: sb through a kit buffer to the switches that pull
* to ground or cut a path, sbb through a kit inverter to those that pull to the supply
xbuf_sb sb standby vdd vss sg13g2_buf_1
xinv_sbb sbb sb vdd vss sg13g2_inv_1
xbias vdd vss vbp vbn ithr sb sbb bias
xtia vdd vss in in out ref iref ref_en vbp ithr ithr sbb tia
xpost vdd vss ref out outp outn s1p s1n vbn sb sbb postamp
xdac vdd vss b0 b1 b2 b3 b4 half s1p s1n vbn trim_dac
xdisc vdd vss outp outn disc vbn sbb discriminator
xwires vss out ref vbn vbp ithr disc s1p s1n outp outn fait_wires
.ends fait_analog

* wire estimates for the runs between blocks, shared with the model's block testbenches
.subckt fait_wires vss out ref vbn vbp ithr disc s1p s1n outp outn
cw_out out vss 15f
cw_ref ref vss 15f
cw_vbn vbn vss 30f
cw_vbp vbp vss 20f
cw_ithr ithr vss 10f
cw_disc disc vss 5f
* post-amplifier to the trim DAC and to the discriminator
cw_s1p s1p vss 10f
cw_s1n s1n vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends fait_wires

* channel with its calibration logic
.subckt fait_afe vdd vss in iref clk rst_n standby count ready dark cal_fail
xana vdd vss in iref ref_en trim4 trim3 trim2 trim1 trim0 half disc standby fait_analog
* standby is also the logic's second reset
xcal vdd vss clk rst_n standby disc trim4 trim3 trim2 trim1 trim0 half ref_en dark ready
+ cal_fail fait_logic
* count output, held low until calibration is done so no counter downstream sees the trials
xcount count disc ready vdd vss sg13g2_and2_1
.ends fait_afe
