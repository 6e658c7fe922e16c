FAIT bias start-up on a supply ramp
.include detector.inc
.include reference.inc
.include ../circuits/fait_afe.spice

.csparam t_end = {ramp_us*1u + 15u}
.csparam v90 = {0.9*vdd}
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc fait_analog
xdet in detector
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

* mid-scale code through the logic's output buffers
xbuf_b4 b4 vdd vdd 0 sg13g2_buf_1
xbuf_b3 b3 0 vdd 0 sg13g2_buf_1
xbuf_b2 b2 0 vdd 0 sg13g2_buf_1
xbuf_b1 b1 0 vdd 0 sg13g2_buf_1
xbuf_b0 b0 0 vdd 0 sg13g2_buf_1
xbuf_half half 0 vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1

.control
save v(vdd) v(xdut.xbias.src) v(xdut.xbias.st) @n.xdut.xbias.xnk.nsg13_lv_nmos[ids] @n.xdut.xbias.xps.nsg13_lv_pmos[ids]
tran 10n $&t_end 0 20n uic
* the core resistor carries the PTAT current, so its voltage stands for the bias current
let core = v(xdut.xbias.src)
let final = core[length(core)-1]
let error = abs(core/final - 1)
meas tran t90 when v(vdd)=v90 rise=1
meas tran t_out when error=0.02 cross=last
let settle_us = (t_out - t90)*1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
let kick = @n.xdut.xbias.xnk.nsg13_lv_nmos[ids]
let pullup = @n.xdut.xbias.xps.nsg13_lv_pmos[ids]
let startup_kick_na = abs(kick[length(kick)-1])*1e9
let startup_pullup_na = abs(pullup[length(pullup)-1])*1e9
echo "startup_kick_na = $&startup_kick_na"
echo "startup_pullup_na = $&startup_pullup_na"
.endc
.end
