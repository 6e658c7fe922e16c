Channel model noise with chosen parameters, for the figures worked by hand
.include card.mod
vdd vdd 0 1.2
* every code bit low, so the threshold is i_top = 0 and the post-amplifier sits at zero output
vlow low 0 0
nchannel in outp outn disc low low low low low low vdd 0 channel_model
cdet in 0 2p
iin 0 in dc 0 ac 1

.control
pre_osdi fait_channel.osdi
set wr_singlescale
set wr_vecnames
set numdgt=10
noise v(outp, outn) iin dec 40 1e3 200e6 1
echo "inoise_total = $&inoise_total"
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
