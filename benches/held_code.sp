FAIT trip point with a held trim code, at the case's temperature and dark current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/benches/detector.inc
.include $ROOT/benches/reference.inc
.include $ROOT/circuits/fait_afe.spice

* case.inc sets the temperature, the dark current and the code's bits b4 to b0, each 0 or 1,
* after the corner's own
.include case.inc

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

* the code through buffers like the logic's, with the half unit moved and the reference off
vbit4 bit4 0 {code_b4*vdd}
vbit3 bit3 0 {code_b3*vdd}
vbit2 bit2 0 {code_b2*vdd}
vbit1 bit1 0 {code_b1*vdd}
vbit0 bit0 0 {code_b0*vdd}
xbuf_b4 b4 bit4 vdd 0 sg13g2_buf_1
xbuf_b3 b3 bit3 vdd 0 sg13g2_buf_1
xbuf_b2 b2 bit2 vdd 0 sg13g2_buf_1
xbuf_b1 b1 bit1 vdd 0 sg13g2_buf_1
xbuf_b0 b0 bit0 vdd 0 sg13g2_buf_1
xbuf_half half vdd vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1

* test current at 10 uA/us from 6 uA, from the operating point, as in the trip testbench
biramp iramp 0 v = pwl(time, 0, 0, 0.1u, 6u, 1.1u, 16u)
bramp 0 in i = v(iramp)

.control
tran 0.5n 1.2u 0 0.5n
let trip_ua = -1
let t_disc = -1
meas tran t_disc when v(disc)=$&half_supply rise=1
if t_disc < 0.1u
  echo "error: the discriminator did not fire on the ramp"
  quit 1
end
meas tran trip_ua find v(iramp) at=t_disc
let trip_ua = trip_ua*1e6
echo "trip_ua = $&trip_ua"
.endc
.end
