FAIT model fit: the channel's own transimpedance about its trip point, for comparison only
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/benches/detector.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/code_mid.inc
.include $ROOT/circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
iin 0 in dc 0 ac 1
* reference current held off by ref_en, parked on its dummy
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(xdut.outp) v(xdut.outn)

* trip point at mid-scale code
dc iin 0 25u 0.05u
let vd = v(xdut.outp) - v(xdut.outn)
let itrip = -999
meas dc itrip when vd=0 cross=1
echo "channel_itrip = $&itrip"
alter iin dc = $&itrip

ac dec 40 1e3 1e10
let channel_zt = mag(v(xdut.outp) - v(xdut.outn))
wrdata channel_ac.txt channel_zt
.endc
.end
