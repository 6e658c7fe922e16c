# FAIT

FAIT is a photon-pulse readout channel for a swallowable autofluorescence capsule, in IHP SG13G2
at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It turns the current pulse of a silicon photomultiplier
(2 pF) into one clean CMOS count pulse per photon burst. A SiGe shunt-feedback TIA converts the
detector current to a voltage, a replica TIA gives the same DC level with a fixed 10 uA threshold
current in its input, and a two-stage differential post-amplifier compares the two. A
continuous-time discriminator with hysteresis makes the count pulse. At power-up a small
calibration block switches a 10 uA reference onto the input and sets a 5-bit trim DAC by
successive approximation, so that the channel fires at 10 uA whatever its offsets.

The channel ports the capsule front-end of *Design and Implementation of Miniaturised Capsule for
Autofluorescence Detection with Possible Application to the Bowel Disease* (Al-Rawhani, University
of Glasgow, 2012; chapter 5) from 3 V CMOS to SiGe. [doc/datasheet.rst](doc/datasheet.rst) says
what changed and why.

```
              iref  ref_en
                |     |
 detector -pad--+- in +-->[ TIA ]--- out -------+
  2 pF   0.3 pF                                 +-->[ post-amp ]==>[ discriminator ]--> count
  idark   ithr -->[ replica TIA ]-- RC -- ref --+        ^ s1p, s1n          |
                                                         |                   |
 [ bias ]-- vbp, vbn, ithr              [ trim DAC ]<-- trim[4:0] --[ cal logic ]<-+
                                                          ref_en, dark, ready
```

## Results

Figures from the sign-off run of 2026-12-20 19:46 UTC (`make signoff`, report in
`build/signoff/fait/report.json`), on the schematic with estimated wire loads. Worst is the worst
value over the four corners (tt, ss_hot, ss_cold, ff_cold), and over the ten mismatch seeds
where the row has them.

| Row | Specification | Worst | Where | Range over the runs | Source |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | at least 80 dBOhm | 87.8 dBOhm | ff_cold | 87.8 to 89.3 | schematic |
| Bandwidth with the detector load | at least 150 MHz (stretch 250) | 289 MHz | ss_hot | | schematic |
| TIA phase margin | at least 50 deg | 74.1 deg | ff_cold | 74.1 to 81.5 | schematic |
| Replica TIA phase margin | at least 50 deg | 86.5 deg | ff_cold | 86.5 to 89.9 | schematic |
| Input-referred noise, 1 kHz to 200 MHz | at most 120 nA rms (stretch 80) | 45.7 nA rms | ss_hot | 38.2 to 45.7 | schematic, .noise |
| Trip point after calibration, less 10 uA | within 1 uA | -0.25 uA | ss_hot, seed 10 | -0.25 to +0.19 | schematic, logic acting |
| Trip point before calibration, less 10 uA | reported (stretch row within 1 uA, missed) | +4.55 uA | ff_cold, seed 9 | -2.51 to +4.55 | schematic |
| Counts of twenty 20 uA pulses | exactly 20 | 20 | every corner | 20 | schematic, logic acting |
| Counts of ten 5 uA pulses | none | 0 | every corner | 0 | schematic, logic acting |
| Miscounts at tt (function) | none | 0 | tt | | schematic, logic acting |
| Power at tt | at most 9 mW | 2.99 mW | tt | | schematic |
| Bias settling after the supply reaches 90% (1 and 100 us ramps) | at most 5 us | 0.01 us | ss_hot, 1 us ramp | 0 to 0.01 | schematic |

The project adds rows of its own for the block testbenches, all met in the same run: trim DAC
step 0.32 to 0.44 uA (at most 0.6), 10 uA inside the trim range at every corner (code 0 trips at
12.5 uA or more, code 31 at 3.2 uA or less), first post-amplifier tail at 0.18 V or more at the
trip point, start-up device at 0.4 nA or less once the bias is up, discriminator output levels
within 0.1 V of the rails from 1.08 to 1.32 V, hysteresis 85 to 102 mV and a rising delay of
1.2 ns at most. The plots in `doc/zt.png` and `doc/counts.png` are drawn by `make plots` from the
waveforms of the same run.

Every figure comes from the schematic with estimated wire loads: no block is drawn yet, so none is
extracted. Rows still open, and the parts of the design not built yet, are listed in
[signoff/pending](signoff/pending), which CI prints.

## Use

The project needs ngspice 45 (with its XSPICE code models and d_cosim's Icarus shim), Icarus
Verilog 13, Magic 8.3, Netgen 1.5, KLayout 0.30, Tcl 8.6, GNU make and the IHP SG13G2 PDK under
`$PDK_ROOT`. It also needs `signoff`,
the sign-off command of this project's machines, which runs the testbenches at every corner and
judges each figure. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. While rows stand on the pending list, a clean run ends in
SIGNOFF OPEN.

The main job, the whole channel calibrating itself and counting pulses at the typical corner:

    make counts

The tests, which `.ci/run` calls (the measurement scripts' tests, then `signoff run` on every
configuration in `signoff/`, then the pending list):

    make check

One testbench at one corner while designing, for example `make bench BENCH=zt CORNER=ss_hot`.
`make layout` draws the TIA and the post-amplifier into `build/layout/` from their Magic
scripts, and `make layout-plots` redraws the layout pictures in `doc/` from that GDS (KLayout's
Python module). `make crossings` runs the block testbenches at eight crossings of the supply,
temperature and process ranges (about 30 minutes on 8 cores, not part of CI); the results are in
[doc/crossings.rst](doc/crossings.rst).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block (`bias`, `tia`, `postamp`, `trim_dac`, `discriminator`), the top level `fait_afe.spice` and the logic's co-simulation wrapper `fait_logic.spice` |
| `layout/` | Magic Tcl scripts that draw the TIA cell and the post-amplifier (`tia.tcl`, `postamp.tcl`) |
| `rtl/` | Calibration logic (`fait_cal.sv`) and its d_cosim wrapper |
| `benches/` | Plain ngspice testbenches, one per figure group |
| `scripts/` | Tcl measurements that read what the trip and count testbenches write, the datasheet plots, and the layout pictures (`layout_png.py`, run by KLayout's Python module) |
| `tests/` | Tests of those scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `crossings/` | The configuration that `make crossings` runs, outside CI |
| `signoff/` | The locked specification rows, the channel's configuration (`fait.toml`), one configuration for each drawn block (`tia.toml`, `postamp.toml`) and the pending list |
| `doc/` | Datasheet, design review and the record of design failures |
