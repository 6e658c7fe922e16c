* FAIT TIA: main and replica shunt-feedback amplifiers, reference steering
.subckt tia vdd vss in base out ref iref ref_en vbp ithr rbase sbb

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
* Each switch is in triode when on, so iref sits 20 to 40 mV above the node that it feeds, and the
* dummy holds dum about as far below in. The pin therefore rises a little at turn-on, charged by
* the reference instead of by in. 3u/0.3u keeps the switches' channel charge small, so the
* turn-on adds under 0.5% to the step at the TIA output. The fast gon edge pulls a few fC out of
* in, which moves the output away from the threshold for about 15 ns.
xpon in gon iref iref sg13_lv_pmos w=3u l=0.3u
xpoff dum goff iref iref sg13_lv_pmos w=3u l=0.3u
* dummy: npn diode plus 2 kOhm
xrd dum dumb vss rppd w=1u l=7.4u
xqd dumb dumb vss vss npn13G2 Nx=1 le=0.9u we=0.07u
* gon falls at once, while goff is still low, so both switches conduct before either opens
xinp gon ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn gon ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u
* goff rises through two RC sections (50 kOhm and 0.47 pF, 58 kOhm and 0.47 pF), and the current
* moves onto in as it passes about 0.3 V, half on 26 to 35 ns after ref_en and within 1% by
* 65 ns. Two sections give the half-way time of one with twice the time constant but a shorter
* tail. gon pulls goff down at once when ref_en falls.
xrs1 ref_en goffm vss rppd w=0.5u l=95u
xcs1 goffm vss cap_cmim w=12u l=26u
xrs2 goffm goff vss rppd w=0.5u l=110u
xcs2 goff vss cap_cmim w=12u l=26u
xgoff goff gon vss vss sg13_lv_nmos w=1u l=0.13u

* standby: the loads' gate is pulled to the supply (sbb low), so the 120 times mirror does not
* decay through the diode xpd as 1/t; 1u/0.13u pulls the 2.4 pF up in about 10 ns
xsl vbl sbb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends tia
