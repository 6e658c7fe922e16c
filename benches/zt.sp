FAIT transimpedance and bandwidth about the trip point
.include detector.inc
.include reference.inc
.include code_mid.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
iin 0 in dc 0 ac 1
* reference current held off by ref_en, parked on its dummy
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

* a second post-amplifier with its own bias, DAC and discriminator, held at the channel's levels
* at the trip point, for the first stage's common-mode gain
xbias_cm vdd 0 vbp_cm vbn_cm ithr_cm 0 vdd bias
xpost_cm vdd 0 inp_cm inn_cm outp_cm outn_cm s1p_cm s1n_cm vbn_cm 0 vdd postamp
xdac_cm vdd 0 b0 b1 b2 b3 b4 half s1p_cm s1n_cm vbn_cm trim_dac
xdisc_cm vdd 0 outp_cm outn_cm disc_cm vbn_cm vdd discriminator
xwires_cm 0 inn_cm inp_cm vbn_cm vbp_cm ithr_cm disc_cm s1p_cm s1n_cm outp_cm outn_cm fait_wires
xload_cm count_cm disc_cm vdd 0 sg13g2_buf_1
rithr_cm ithr_cm 0 50k
vinp_cm inp_cm 0 dc 0 ac 1
vinn_cm inn_cm 0 dc 0 ac 1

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
* each tail's own drain-source voltage, above its standby footer
let tail1 = v(xdut.xpost.t1) - v(xdut.xpost.foot1)
let tail2 = v(xdut.xpost.t2) - v(xdut.xpost.foot2)
echo "tail1_v = $&tail1"
echo "tail2_v = $&tail2"

* the second post-amplifier at the same input levels
let ref_level = v(xdut.ref)
let out_level = v(xdut.out)
alter vinp_cm dc = $&ref_level
alter vinn_cm dc = $&out_level

* small signal about the trip point
ac dec 40 1e5 3e9
let zt = db(v(xdut.outp) - v(xdut.outn))
meas ac zt_dbohm find zt at=1e6
let zt_3db = zt_dbohm - 3
meas ac bw_hz when zt=zt_3db fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"

* common-mode gain of the first stage: small in saturation, and rising fast once the tail
* drops into triode
let cm = mag(v(s1p_cm) + v(s1n_cm))/2
meas ac cm_gain find cm at=1e6
echo "cm_gain = $&cm_gain"

* curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata zt_ac.txt zt
.endc
.end
