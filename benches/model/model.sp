FAIT model fit: the fitted channel model about its own trip point
.include $SIGNOFF_HEADER
.include $STDCELLS
.include $ROOT/benches/detector.inc
.include $ROOT/benches/code_mid.inc
.include fait_channel.mod

vdd vdd 0 {vdd}
nchannel in outp outn disc b4 b3 b2 b1 b0 half vdd 0 channel_model
xdet in detector
iin 0 in dc 0 ac 1
xload count disc vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(outp) v(outn)

* trip point at mid-scale code
dc iin 0 25u 0.05u
let vd = v(outp) - v(outn)
let itrip = -999
meas dc itrip when vd=0 cross=1
echo "model_itrip = $&itrip"
alter iin dc = $&itrip

* transimpedance, and the output noise at the discriminator input
ac dec 40 1e3 1e10
let model_zt = mag(v(outp) - v(outn))
wrdata model_ac.txt model_zt
* the save list is cleared first, because under it the noise analysis saves nothing
delete all
noise v(outp, outn) iin dec 40 1e3 1e9 1
setplot previous
wrdata model_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
