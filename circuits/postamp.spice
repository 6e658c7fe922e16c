* FAIT post-amplifier: two resistor-loaded NMOS differential stages
.subckt postamp vdd vss inp inn outp outn s1p s1n vbn sb sbb

* tail bias
* The tails run at a low current density from a gate of their own, because at vbn's density
* their Vdsat (0.23 V at ss_hot) is more than the 0.18 V the first tail gets there.
* one 10 uA unit of the bias reference, turned round by a pmos mirror
xbn pb vbn vss vss sg13_lv_nmos w=2u l=1u
xbp pb pb vdd vdd sg13_lv_pmos w=8u l=2u
xbq vbt pb vdd vdd sg13_lv_pmos w=8u l=2u
* 8 squares at 10 uA, a fortieth of each tail; Vdsat near 0.16 V at ss_hot
xbt vbt vbt footb vss sg13_lv_nmos w=8u l=1u

* first stage, inputs at the TIA level (0.70 V at ss_hot)
* 40 x the 10 uA unit; 320u/1u keeps Vds 50 mV or more above Vdsat at ss_hot and 1.08 V, and
* its long channel keeps the common-mode gain low
xt1 t1 vbt foot1 vss sg13_lv_nmos w=320u l=1u ng=32
* pair near moderate inversion for gm/Id; 30u x 0.5u a side lowers Vgs and lifts t1
* two 15u units a side on the cross-quad diagonals, separate instances for separate mismatch;
* the layout's row-end dummies are tied to vss, which LVS drops, so they are not listed
xm1a s1n inp t1 vss sg13_lv_nmos w=15u l=0.5u ng=3
xm1b s1n inp t1 vss sg13_lv_nmos w=15u l=0.5u ng=3
xm2a s1p inn t1 vss sg13_lv_nmos w=15u l=0.5u ng=3
xm2b s1p inn t1 vss sg13_lv_nmos w=15u l=0.5u ng=3
* 1.07 kOhm loads, 2u wide for matching
xr1 vdd s1n vss rppd w=2u l=8.2u
xr2 vdd s1p vss rppd w=2u l=8.2u

* second stage
xt2 t2 vbt foot2 vss sg13_lv_nmos w=320u l=1u ng=32
xm3 outn s1p t2 vss sg13_lv_nmos w=20u l=0.5u ng=4
xm4 outp s1n t2 vss sg13_lv_nmos w=20u l=0.5u ng=4
xr3 vdd outn vss rppd w=2u l=8.2u
xr4 vdd outp vss rppd w=2u l=8.2u

* standby (sb high, sbb low): the tails' gate is pulled to ground, and a footer under each tail
* turns off. With the gate at ground alone, the two 320u tails leaked 0.37 uA at tt and 6.9 uA at
* ff, 70 C and 1.32 V through the pairs from the loads; in series with an off footer they leak
* tens of nA. A 40u/0.13u footer drops about 6 mV at the tail's 400 uA, so xbt stands on a
* fortieth of one at its 10 uA; without it the tails lost a tenth of their current.
xsbt vbt sb vss vss sg13_lv_nmos w=1u l=0.13u
xf1 foot1 sbb vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xf2 foot2 sbb vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xfb footb sbb vss vss sg13_lv_nmos w=1u l=0.13u
.ends postamp
