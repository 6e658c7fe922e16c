FAIT feedback-size rppd thermal noise against 4kT/R
* the channel's noise figures are only as good as the resistor model, so its noise is checked alone
itest 0 r dc 10u ac 1
xr r 0 0 rppd w=1u l=18.9u
btemp tk 0 v = temper + 273.15
rtemp tk 0 1k

.control
op
let kelvin = v(tk)
let r_ohm = v(r)/10e-6
noise v(r) itest dec 10 1e5 1e7 1
setplot noise1
let density = onoise_spectrum[10]
let rppd_noise_ratio = density^2/(4*1.380649e-23*op1.kelvin*op1.r_ohm)
echo "r_ohm = $&op1.r_ohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
