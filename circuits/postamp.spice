* FAIT post-amplifier: two resistor-loaded NMOS differential stages
.subckt postamp vdd vss inp inn outp outn s1p s1n vbn

* first stage, inputs at the TIA level (0.70 V at ss_hot)
* 40 x the 10 uA unit; 80u/1u keeps the tail's Vdsat near 0.1 V
xt1 t1 vbn vss vss sg13_lv_nmos w=80u l=1u ng=8
* pair near moderate inversion for gm/Id; 20u x 0.5u holds offset near 1 mV
* two 10u units a side on the cross-quad diagonals, separate instances for separate mismatch;
* the layout's row-end dummies are tied to vss, which LVS drops, so they are not listed
xm1a s1n inp t1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xm1b s1n inp t1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xm2a s1p inn t1 vss sg13_lv_nmos w=10u l=0.5u ng=2
xm2b s1p inn t1 vss sg13_lv_nmos w=10u l=0.5u ng=2
* 1.07 kOhm loads, 2u wide for matching
xr1 vdd s1n vss rppd w=2u l=8.2u
xr2 vdd s1p vss rppd w=2u l=8.2u

* second stage
xt2 t2 vbn vss vss sg13_lv_nmos w=80u l=1u ng=8
xm3 outn s1p t2 vss sg13_lv_nmos w=20u l=0.5u ng=4
xm4 outp s1n t2 vss sg13_lv_nmos w=20u l=0.5u ng=4
xr3 vdd outn vss rppd w=2u l=8.2u
xr4 vdd outp vss rppd w=2u l=8.2u
.ends postamp
