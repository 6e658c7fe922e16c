FAIT transimpedance and bandwidth about the trip point
.include detector.inc
.include code_mid.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc fait_analog
xdet in detector
iin 0 in dc 0 ac 1
* reference current held off by ref_en, parked on its dummy
iref vdd iref 10u
xload count disc vdd 0 sg13g2_buf_1

.control
* trip point at mid-scale code
dc iin 0 25u 0.05u
let vd = v(xdut.outp) - v(xdut.outn)
meas dc itrip when vd=0 cross=1
if itrip < 1e-7
  echo "error: no trip point found"
  quit 1
end
let itrip_ua = itrip*1e6
echo "itrip_ua = $&itrip_ua"
alter iin dc = $&itrip
op
let tail1 = v(xdut.xpost.t1)
let tail2 = v(xdut.xpost.t2)
echo "tail1_v = $&tail1"
echo "tail2_v = $&tail2"

* small signal about the trip point
ac dec 40 1e5 3e9
let zt = db(v(xdut.outp) - v(xdut.outn))
meas ac zt_dbohm find zt at=1e6
let zt_3db = zt_dbohm - 3
meas ac bw_hz when zt=zt_3db fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"

* curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata zt_ac.txt zt
.endc
.end
