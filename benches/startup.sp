FAIT bias start-up on a supply ramp
.include detector.inc
.include reference.inc
.include ../circuits/tia.spice
.include ../circuits/postamp.spice
.include ../circuits/trim_dac.spice
.include ../circuits/discriminator.spice
.include ../circuits/fait_afe.spice

.csparam t_end = {ramp_us*1u + 15u}
.csparam v90 = {0.9*vdd}
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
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

* start-up device replicas
* The start-up currents are replica estimates, because extraction renumbers the devices of the
* bias. Each replica is the kit device at the size of xnk or xps, its terminals driven by copies
* of the bias node voltages, and its channel current is read. The copies load no bias node.
ekick_gate kick_gate 0 xdut.xbias.st 0 1
ekick_drain kick_drain 0 xdut.vbp 0 1
xkick kick_drain kick_gate 0 0 sg13_lv_nmos w=1u l=1u
epullup_drain pullup_drain 0 xdut.xbias.st 0 1
xpullup pullup_drain 0 vdd vdd sg13_lv_pmos w=0.15u l=20u

.control
save v(vdd) v(xdut.xbias.src) @n.xkick.nsg13_lv_nmos[ids] @n.xpullup.nsg13_lv_pmos[ids]
tran 10n $&t_end 0 20n uic

* the core resistor carries the PTAT current, so its voltage stands for the bias current
let core = v(xdut.xbias.src)
let final = core[length(core)-1]
let error = abs(core/final - 1)

* A failed meas keeps the old value, so each result starts at -1 and is checked below.
let t90 = -1
let t_out = -1
meas tran t90 when v(vdd)=v90 rise=1 > /dev/null
meas tran t_out when error=0.02 cross=last > /dev/null
if t90 < 0
  echo "error: the supply never reaches 90%"
  quit 1
end
if t_out < 0
  echo "error: the core never crosses 2% of its final value"
  quit 1
end

let settle_us = (t_out - t90)*1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
let kick = @n.xkick.nsg13_lv_nmos[ids]
let pullup = @n.xpullup.nsg13_lv_pmos[ids]
let startup_kick_na = abs(kick[length(kick)-1])*1e9
let startup_pullup_na = abs(pullup[length(pullup)-1])*1e9
echo "startup_kick_na = $&startup_kick_na"
echo "startup_pullup_na = $&startup_pullup_na"
.endc
.end
