* FAIT discriminator
.subckt discriminator vdd vss inp inn out vbn sbb

* tail
xtail tail vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 $ eight 2u/1u units of the bias reference, 80 uA

* input pair
* near weak inversion at 40 uA a side, so the load ratio sets the hysteresis; each side is two
* 5u units on the cross-quad diagonals, separate instances for separate mismatch draws
xinpa left inp tail vss sg13_lv_nmos w=5u l=0.3u ng=1
xinpb left inp tail vss sg13_lv_nmos w=5u l=0.3u ng=1
xinna right inn tail vss sg13_lv_nmos w=5u l=0.3u ng=1
xinnb right inn tail vss sg13_lv_nmos w=5u l=0.3u ng=1

* hysteresis load
xdiodeleft left left vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 $ Vsg about 0.6 V at the full 80 uA, short L keeps the node fast
xdioderight right right vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 $ same as xdiodeleft
xcrossleft left right vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=7 $ 3.5 times the diode, about 90 mV of hysteresis
xcrossright right left vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=7 $ same as xcrossleft

* single-ended stage
xsourceleft mirror left vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 $ twice the diode, 160 uA while out is high
xsourceright decision right vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 $ same as xsourceleft
xmirrordiode mirror mirror vss vss sg13_lv_nmos w=6u l=0.2u ng=2 $ Vgs about 0.6 V at 160 uA, leaves xsourceleft in saturation at 1.08 V
xmirrorout decision mirror vss vss sg13_lv_nmos w=6u l=0.2u ng=2 $ same as xmirrordiode

* output inverter
xinvn out decision vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ one sg13g2_buf_1 and its route need little drive
xinvp out decision vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice xinvn for roughly equal edges

* standby
xsbd decision sbb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ decision to the supply (sbb low), so out stays low and count carries no pulse before ready falls; small, because it only holds the node once the tail is off

.ends
