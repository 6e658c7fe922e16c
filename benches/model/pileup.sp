FAIT count-rate pile-up on the channel model
.include fait_channel.mod
.include corner.inc
.include $ROOT/benches/detector.inc
.include train.inc

vdd vdd 0 {vdd}
nchannel in outp outn disc b4 b3 b2 b1 b0 half vdd 0 channel_model
xdet in detector

* photon train from train.txt (time, uA); a PWL source of this length is searched from its
* start at every step, which made the long trains ten times slower
atrain %v([train]) train_file
.model train_file filesource (file="train.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
gphoton 0 in train 0 1e-6

.control
pre_set num_threads=1
pre_osdi $ROOT/build/model/fait_channel.osdi
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(disc)
* the file source gives no breakpoints, so the step is held under its 1 ns rise
tran 0.5n $&stop_time 0 0.5n
wrdata pileup_disc.txt v(disc)
.endc
.end
