* FAIT TIA: main and replica shunt-feedback amplifiers, reference steering
.subckt tia vdd vss in base out ref iref ref_en vbp ithr rbase sb sbb

* main amplifier
* base and rbase are ports so that the loop testbenches can break each loop there;
* the level above ties base to in and rbase to ithr
* eight single-emitter units (Nx=8 in all) at 0.6 mA keep Vbe near 0.81 V at 0 C, leaving the
* load its headroom at 1.08 V; main and replica units share one common-centroid array.
* le and we give the kit cell's 0.07 by 0.9 um emitter as the layout reads it; the model scales
* with Nx alone.
xq1a out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1b out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1c out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1d out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1e out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1f out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1g out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1h out base vss vss npn13G2 Nx=1 le=0.9u we=0.07u
* Rf = 5 kOhm (74 dBOhm): 19 squares of rppd plus end resistance
xrf1 out in vss rppd w=1u l=18.9u
* Cf (55 fF) sets the closed-loop pole; 75 fF left the channel at 242 MHz at ss_hot with 80 deg
* of margin, 55 fF gives about 290 MHz and 74 deg at ff_cold
xcf1 out in cap_cmim w=6u l=6u
* 60 x the 10 uA reference; short L keeps the drain capacitance on out small
xpl1 out vbl vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12

* replica amplifier, input carries ithr
xq2a rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2b rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2c rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2d rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2e rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2f rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2g rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2h rout rbase vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xrf2 rout ithr vss rppd w=1u l=18.9u
xcf2 rout ithr cap_cmim w=6u l=6u
xpl2 rout vbl vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12
* detector and pad dummy, 2.3 pF
xcd ithr vss cap_cmim w=39u l=39u

* replica low-pass to ref, 20 kOhm and 10 pF (800 kHz); the capacitor sets its kT/C noise,
* 20 uV or 4 nA at the input. The 0.2 us time constant brings ref from cold to within 0.5 mV in
* about 1.5 us, inside the 2.56 us start wait before the first trial.
* Two 58 um units, because the kit allows at most 5625 um2 in one MIM device.
xrr rout ref vss rppd w=0.5u l=38u
xcr1 ref vss cap_cmim w=58u l=58u
xcr2 ref vss cap_cmim w=58u l=58u

* load reference: 10 uA from vbp re-mirrored to a short-channel pmos diode
xpu nu vbp vdd vdd sg13_lv_pmos w=8u l=2u
xnu nu nu vss vss sg13_lv_nmos w=2u l=1u
xnv vblr nu vss vss sg13_lv_nmos w=2u l=1u
xpd vblr vblr vdd vdd sg13_lv_pmos w=2u l=0.5u
* load gate filter, 50 kOhm and 2.4 pF, keeps reference noise out of both loads
xrb vblr vbl vss rppd w=0.5u l=95u
xcb vbl vdd cap_cmim w=40u l=40u

* reference steering
* 3u/0.3u keeps the on-gate's charge small: as gon keeps falling after the handover, its channel
* capacitance pulls current back out of in, 0.18 uA at sampling time with 10u/1u devices
xpon in gon iref iref sg13_lv_pmos w=3u l=0.3u
xpoff dum goff iref iref sg13_lv_pmos w=3u l=0.3u
* the off branch parks iref at the input's level: npn diode plus 2 kOhm
xrd dum dumb vss rppd w=1u l=7.4u
xqd dumb dumb vss vss npn13G2 Nx=1 le=0.9u we=0.07u
* goff at half the supply; the divider is fed from no bias node, so standby (sb high) cuts it
* with a series switch: 2u/0.13u has about 1 kOhm on, under 1% of the divider
xsg goffs sb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrg1 goffs goff vss rppd w=0.5u l=110u
xrg2 goff vss vss rppd w=0.5u l=110u
* gon falls through 50 kOhm and 1 pF (50 ns) so the reference ramps on over about 20 ns and the
* TIA follows without overshoot; it is pulled up at once when ref_en falls
xinp enb ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn enb ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xrs enb gon vss rppd w=0.5u l=95u
xcs gon vss cap_cmim w=26u l=26u
xpf gon ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* standby: the loads' gate is pulled to the supply (sbb low), so the 120 times mirror does not
* decay through the diode xpd as 1/t; 1u/0.13u pulls the 2.4 pF up in about 10 ns
xsl vbl sbb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends tia
