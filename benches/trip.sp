FAIT DC trip point before and after calibration
.include detector.inc
.include ../circuits/fait_afe.spice
.include channel_harness.inc

vdd vdd 0 {vdd}
* reset released at 0.2 us, so calibration starts near 6.2 us and ends near 8 us
vrst rst_src 0 pwl(0 0 0.2u 0 0.2001u {vdd})
* 10 uA reference; its output resistance is in the harness
iref vdd iref 10u

* test current at 10 uA/us: up during the start wait at mid-scale code, then again once calibrated;
* iramp carries its value in volts for the trip-point script
viramp iramp 0 pwl(0 0 0.7u 0 2.3u 16e-6 2.6u 0 8.3u 0 9.9u 16e-6)
bramp 0 in i = v(iramp)

* the clock edges set the step count, so these long runs use the default reltol, which keeps
* each to a few minutes
.options reltol=1e-3

.control
save v(count) v(ready) v(iramp) v(xdut.disc)
* the logic object is found from the project root; results go back to the run folder
cd $ROOT
* 1 ns step limit: a longer step into the discriminator's regenerative edge gave a Newton
* iterate with NaN on an npn's self-heating node, and the run stalled there
tran 0.5n 9.9u 0 1n
cd $inputdir
set wr_singlescale
set wr_vecnames
set numdgt=12
* count is held low until ready, so the untrimmed trip point is read on the discriminator itself
let disc = v(xdut.disc)
wrdata trip.txt v(iramp) v(count) v(ready) disc
.endc
.end
