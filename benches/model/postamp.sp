FAIT model fit: post-amplifier alone, with the trim DAC and loaded by the discriminator
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/circuits/fait_afe.spice
.include levels.inc
.csparam supply={vdd}
.csparam ref_level={ref_level}

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn ithr 0 vdd bias
xpost vdd 0 inp inn outp outn s1p s1n vbn 0 vdd postamp
xdac vdd 0 b0 b1 b2 b3 b4 half s1p s1n vbn trim_dac
xdisc vdd 0 outp outn disc vbn vdd discriminator
xload count disc vdd 0 sg13g2_buf_1
xwires 0 inn inp vbn vbp ithr disc s1p s1n outp outn fait_wires
* the threshold current flows into the replica input level, as in the channel
vithr ithr 0 dc {in_level}

* TIA levels from the TIA run: ref on the positive input, out on the negative one
vref inp 0 dc {ref_level}
vout inn 0 dc {out_level} ac 1

* trim code through the logic's output buffers
vcode4 c4 0 dc 0
vcode3 c3 0 dc 0
vcode2 c2 0 dc 0
vcode1 c1 0 dc 0
vcode0 c0 0 dc 0
vcodeh ch 0 dc 0
xbuf_b4 b4 c4 vdd 0 sg13g2_buf_1
xbuf_b3 b3 c3 vdd 0 sg13g2_buf_1
xbuf_b2 b2 c2 vdd 0 sg13g2_buf_1
xbuf_b1 b1 c1 vdd 0 sg13g2_buf_1
xbuf_b0 b0 c0 vdd 0 sg13g2_buf_1
xbuf_half half ch vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(inn) v(outp) v(outn) v(disc)
let level = supply/2
let top = ref_level + 0.08
let bottom = ref_level - 0.08
set top = "$&top"
set bottom = "$&bottom"

* zero-output point at each bit alone, then code 0 with the half unit (case 32). A falling
* out is a rising input current, so each sweep runs downwards.
foreach case 0 1 2 4 8 16 32
  alter vcode4 dc = 0
  alter vcode3 dc = 0
  alter vcode2 dc = 0
  alter vcode1 dc = 0
  alter vcode0 dc = 0
  alter vcodeh dc = 0
  if $case = 1
    alter vcode0 dc = $&supply
  end
  if $case = 2
    alter vcode1 dc = $&supply
  end
  if $case = 4
    alter vcode2 dc = $&supply
  end
  if $case = 8
    alter vcode3 dc = $&supply
  end
  if $case = 16
    alter vcode4 dc = $&supply
  end
  if $case = 32
    alter vcodeh dc = $&supply
  end
  dc vout $top $bottom -1m
  let vd = v(outp) - v(outn)
  let crossing = -999
  meas dc crossing find v(inn) when vd=0 cross=1
  echo "zero_$case = $&crossing"
  if $case = 16
    set mid_zero = "$&crossing"
  end
end

* the rest at mid-scale code
alter vcode4 dc = $&supply
alter vcodeh dc = 0

* output limit, out across the rails
dc vout 0 $&supply 10m
let vd = v(outp) - v(outn)
let vd_high = maximum(vd)
let vd_low = minimum(vd)
echo "vd_high = $&vd_high"
echo "vd_low = $&vd_low"

* discriminator edges, input rising then falling
let top = $mid_zero + 0.025
let bottom = $mid_zero - 0.025
set top = "$&top"
set bottom = "$&bottom"
dc vout $top $bottom -0.2m
let vd = v(outp) - v(outn)
let edge_out = -999
let edge_vd = -999
meas dc edge_out find v(inn) when v(disc)=$&level rise=1
meas dc edge_vd find vd when v(disc)=$&level rise=1
echo "rise_out = $&edge_out"
echo "rise_vd = $&edge_vd"
dc vout $bottom $top 0.2m
let vd = v(outp) - v(outn)
let edge_out = -999
let edge_vd = -999
meas dc edge_out find v(inn) when v(disc)=$&level fall=1
meas dc edge_vd find vd when v(disc)=$&level fall=1
echo "fall_out = $&edge_out"
echo "fall_vd = $&edge_vd"

* small signal and noise about the zero-output point
alter vout dc = $mid_zero
op
let output_cm = (v(outp) + v(outn))/2
echo "output_cm = $&output_cm"
ac dec 40 1e3 1e10
let post_gain = mag(v(outp) - v(outn))
wrdata postamp_ac.txt post_gain
* the save list is cleared first, because under it the noise analysis saves nothing
delete all
noise v(outp, outn) vout dec 40 1e3 1e9 1
setplot previous
wrdata postamp_noise.txt inoise_spectrum
.endc
.end
