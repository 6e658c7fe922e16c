# FAIT

FAIT is a photon-pulse readout channel for a swallowable autofluorescence capsule, in IHP SG13G2
at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It turns the current pulse of a silicon photomultiplier
(2 pF) into one clean CMOS count pulse per photon burst. A SiGe shunt-feedback TIA converts the
detector current to a voltage, a replica TIA gives the same DC level with a fixed 10 uA threshold
current in its input, and a two-stage differential post-amplifier compares the two. A
continuous-time discriminator with hysteresis makes the count pulse. At power-up a small
calibration block switches a 10 uA reference onto the input and sets a 5-bit trim DAC by
successive approximation, so that the channel fires at 10 uA whatever its offsets. A trial that
fires is confirmed in seven reference windows before its bit is cleared, so the detector's dark
counts (4.8 Mcps at 70 C) cannot move the threshold, and a search that ends at either end of the
code range is checked there once more. `ready` rises 5.3 to 11 us after the reset release (267
to 552 cycles of the 50 MHz clock, depending on the code and on dark counts). When calibration
cannot place the threshold, `cal_fail` rises instead, `ready` stays low and `count` stays gated.
A `standby` input turns every analog current off for the capsule's battery, and the whole
calibration runs again when it falls.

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
    ^                                          half, ref_en, dark, ready, cal_fail
    |                                                                ^
 standby --> sb, sbb to the bias, TIA, post-amp and discriminator ---+ (second reset)
```

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `in` | input | Detector, through its pad |
| `iref` | input | 10 uA reference current, through a pad of up to 0.3 pF, used during calibration only |
| `clk` | input | 50 MHz calibration clock |
| `rst_n` | input | Power-on reset, low until the supply is up |
| `standby` | input | High to turn every analog current off; the calibration runs again when it falls. The system stops `clk` and the reference while it is high |
| `count` | output | One pulse per photon burst, held low until `ready` rises |
| `ready` | output | High once the threshold is trimmed and the channel is released |
| `dark` | output | High while the detector must be held dark, and after a failed calibration |
| `cal_fail` | output | High when calibration could not place the threshold; `ready` then stays low |

## Results

Figures from the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC (`make signoff` in
its working tree, 22.3 minutes on 8 cores, reports in `build/signoff/*/report.json`), which
ended in SIGNOFF PASS for the channel and for each of the five drawn blocks. Every analog
block is drawn, so every channel row ran on the five extracted netlists (capacitance only, the
parallel fingers of each device merged again by `make extracted`), with only the runs between
blocks estimated and the logic's buffers as the PDK's cell netlists. signoff's report words the
rows of the channel's configuration as met "on the schematic" whatever it simulates; the
netlists it read are the merged extractions, which the report lists among its inputs. Worst is
the worst value over the four corners (tt, ss_hot, ss_cold, ff_cold), and over the ten mismatch
seeds where the row has them. The datasheet lists every row of that run.

| Row | Specification | Worst | Where | Range over the runs | Source |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | at least 80 dBOhm | 88.0 dBOhm | ss_hot | 88.0 to 89.1 | extracted channel |
| Bandwidth with the detector load | at least 150 MHz (stretch 250) | 285 MHz | ss_hot | | extracted channel |
| TIA phase margin | at least 50 deg | 67.3 deg | ff_cold | 67.3 to 75.7 | extracted channel |
| Replica TIA phase margin | at least 50 deg | 82.3 deg | ff_cold | 82.3 to 86.1 | extracted channel |
| Input-referred noise, 1 kHz to 200 MHz | at most 120 nA rms (stretch 80) | 45.6 nA rms | ss_hot | 37.8 to 45.6 | extracted channel, .noise |
| Trip point after calibration, less 10 uA, with a dark pulse in every trial and 0.3 pF on `iref` | within 1 uA | +0.21 uA | ss_hot, seed 1 | -0.10 to +0.21 | extracted channel, logic acting |
| Trip point after calibration under the detector's dark current as single-photon pulses (4.76 Mcps, three seeded trains), less 10 uA | within 1 uA | -0.029 uA | ss_hot, train 2 | -0.029 to -0.028 | extracted channel, logic acting |
| Trip point before calibration, less 10 uA | reported (stretch row within 1 uA, missed) | +2.60 uA | ff_cold, seed 8 | -1.78 to +2.60 | extracted channel |
| Counts of twenty 20 uA pulses | exactly 20 | 20 | every corner | 20 | extracted channel, logic acting |
| Counts of ten 5 uA pulses | none | 0 | every corner | 0 | extracted channel, logic acting |
| Miscounts (function), at tt and at every corner | none | 0 | every corner | 0 | extracted channel, logic acting |
| Power at tt | at most 9 mW | 2.90 mW | tt | | extracted channel |
| Bias settling after the supply reaches 90% (1 and 100 us ramps) | at most 5 us | 0.05 us | ss_hot, 1 us ramp | 0 to 0.05 | extracted channel |
| Supply current in standby, tt (project row) | at most 1 uA | 0.049 uA | tt | | extracted channel, transient |
| Supply current in standby, every corner and ff at 70 C and 1.32 V (project rows) | at most 5 uA | 0.92 uA | ff, 70 C, 1.32 V | 0.008 to 0.069 at the corners | extracted channel, transient |
| TIA output's overshoot when the reference turns on through 0.3 pF on `iref` (project row) | at most 2% | 0.40% | ff_cold | 0.10 to 0.40 | extracted channel |
| TIA output's step at the logic's sample against its settled step (project row) | within 1% | +0.24% | ff_cold | +0.10 to +0.24 | extracted channel |
| Counts after a standby during counting and the wake's calibration (project row) | 20 and 0 | 20 and 0 | every corner | | extracted channel, logic acting |
| Rising edges on `count` from standby rising to the wake's `ready` (project row) | none | 0 | every corner | | extracted channel, logic acting |
| From `standby` falling to `ready`, less the cold start's time (project row) | at most 1 us | -0.008 us | tt | -0.008 at every corner | extracted channel, logic acting |
| Model less channel transimpedance at 1 MHz | within 1 dB | +0.008 dB | ss_cold | 0.0001 to 0.008 | model against the extracted channel |
| Logic testbench around the model: failed checks | none | 0 | one run | | RTL, d_cosim |
| Reset test: outputs unknown after reset | none | 0 | one run | | RTL, Icarus |
| Setup slack, slow and fast corners, 5% derate | at least 0 | 3.41 ns | slow | | routed logic |
| Hold slack, slow and fast corners, 5% derate | at least 0 | 0.112 ns | fast | | routed logic |
| Routing, antenna, DRC and timing violations | none | 0 | | | routed logic |

Each drawn block has a configuration of its own, which passed in the same run with DRC clean,
LVS matched and one row on that block alone, simulated on Magic's extraction as it is:

| Block | Configuration | Area (um2) | Own row, worst of the four corners |
|---|---|---|---|
| TIA cell | `signoff/tia.toml` | 22,031 | loop phase margin with the detector, pad and post-amplifier load, 66.7 deg (at least 50) |
| Post-amplifier | `signoff/postamp.toml` | 2,479 | differential gain at 1 MHz, 13.5 dB (at least 12) |
| Bias | `signoff/bias.toml` | 3,085 | settling from 1 and 100 us supply ramps, 0.065 us (at most 1) |
| Trim DAC | `signoff/trim_dac.toml` | 2,030 | post-amplifier output settled after the MSB code step, 2.53 ns (at most 160) |
| Discriminator | `signoff/discriminator.toml` | 1,068 | rising delay at 1.08 and 1.32 V, 1.56 ns (at most 2) |
| Channel | | 30,694 (the five blocks) | |

Every layout script stops before it writes its GDS when a matched group's centroid is off by
more than the tolerance it states; all of them printed 0.0000 um in the run, except the DAC's
half-unit cell, which sits one row pitch (4.34 um) from the centre by design. `make layout`
wrote 7 EXTBlock shapes into the TIA, 4 into the post-amplifier and 1 into the bias, one over
each rppd of their schematics.

The planted faults were all caught in the same run: the discriminator's cross-coupled loads
copied from its diodes, in the schematic and the drawn block (row `discriminator_hysteresis`,
0.57 mV), eight of the trim DAC's sixteen MSB units cut, in the schematic and the drawn array
(row `dac_msb_step_hot_low_supply`, -2.89 uA), the calibration search ending one bit early
(row `logic_bench`, 105 failed checks), the TIA's `vbl` pull-up left out of the schematic and
the drawn block (row `standby_current`, 4.56 uA), the npn diode of the steering's dummy left
out of both (row `reference_overshoot`, 1688% at ff_cold), a via left out of the
post-amplifier's layout (LVS), and a DAC unit source wired to the wrong bit's tail (LVS: bit 3
with 7 units, bit 4 with 17).

The project adds rows of its own, all met in the same run: `count` held low from the reset release
until `ready` (no edge at any corner); trim DAC step 0.29 to 0.35 uA (at most 0.6), and 0.42 uA at
ff_cold moved to 70 C and 1.08 V, the crossing where it is largest; the post-amplifier's output
crossing zero at 11.90 uA or more at code 0 and at 4.99 uA or less at code 31 with the half-unit
cell moved, where the channel fires half the discriminator's hysteresis higher (1.6 to 2.2 uA at the
input, from the model testbench); first post-amplifier tail at 0.22 V or more above its standby
footer at the trip point, and the first stage's common-mode gain 0.12 to 0.13 (at most 0.2, which it
passes only with its tail in saturation), also at the hot low-supply crossing; the extracted
capacitances of the matched nets (`rout` and `out`, `rbase` and `base`, `s1n` and `s1p`, the DAC's
`ion` and `iop`, the discriminator's `right` and `left` and `inn` and `inp`) within 2.7% of each
other (5% allowed); the feedback resistor's 4kT/Rf at 10 to 13% of the input noise at 1 MHz, and a
lone rppd within 0.1% of 4kT/R; bias settled within 0.05 us, well inside the logic's 2.56 us start
wait, and the replica reference within 0.06 mV of its settled value at the first calibration trial;
20 and 0 counts at the hot low-supply crossing; start-up device at 0.4 nA or less once the bias is
up; discriminator output levels within 0.1 V of the rails from 1.08 to 1.32 V, hysteresis 89 to 106
mV and a rising delay of 1.40 ns at most; the model's DC trip point within 0.015 uA of the
channel's, its bandwidth 0.7 to 7.4% below the channel's and its input noise 1.7 to 2.6% below the
block runs' (at most 0.2 uA, 10% and 10%); and after a wake the bias settled within 0.24 us of
standby falling and the replica reference within 0.06 mV of its settled value at the wake's first
trial. The logic's leakage, an estimate from the kit's Liberty that the transient cannot see, is 47
nA at the typical Liberty and 201 nA at the hottest (slow, 1.35 V, 125 C), so the standby current
with the logic stays under 0.1 uA at tt and about 1.1 uA at the hot fast crossing. The figures hold
with `clk` stopped in standby; a running 50 MHz clock would draw about 115 uA in the logic (the
flow's `report_power` estimate). The plots in `doc/zt.png`, `doc/noise.png` and `doc/counts.png` are
drawn by `make plots` from the waveforms of the same run.

Every trip run calibrates with a dark pulse (20 uA, 1 ns rise, 10 ns decay) in the first
reference window of every trial, timed from the logic's sample to be still high there, so each
kept bit had to be confirmed; the 40 trimmed trip points above carry it. The specification's
detector carries its dark current as single-photon pulses of 2.1e-13 C, which makes 1.6 Mcps of
dark counts at 37 C and 4.8 Mcps at 70 C, and the confirmation uses seven windows for that. On
the model, 1000 calibrations with seeded Poisson dark counts (`make calyield` at commit
e1c5038, 2026-12-21 19:45 to 20:33 UTC) ended more than 1 uA off in 0 cases at 1.6 and 3 Mcps,
1 at 4.8 Mcps and 13 at 10 Mcps, and none raised `cal_fail`. The 13 at 10 Mcps carried by the
law of independent windows give 3.2 in 10,000 at 4.8 Mcps and 3.7 in 10 million at 1.6 Mcps,
within the target of one in 1000. On transistors, the sign-off above calibrated the extracted
channel at ss_hot three times with the detector's 1 uA as seeded Poisson trains of
single-photon pulses at 4.76 Mcps and no DC part (26 to 30 pulses before `ready`), and each
ended on code 22 with its trimmed trip point within 0.03 uA of 10 uA.

With the code of a calibration at tt and 27 C held, the trip point moved from 10.02 uA to
10.38 uA at 37 C and 11.27 uA at 70 C (`make drift` at commit 5b0dd20, 2026-12-21 20:16 to
20:20 UTC), so the capsule is recalibrated, by a reset or a standby cycle, once it is at body
temperature.

On the model, with the tt card of a model run of 2026-12-21 11:16 UTC at commit 897d501, the
threshold s-curve passes 50% at 11.15 uA of pulse peak with a 10 to 90% width of 0.23 uA, and
Poisson trains of one to three photons give 0.98 counts per event at 1 Mcps and 0.58 at
30 Mcps (`make scurve`, `make pileup`; the datasheet has the runs). The model's noise is now
heard by ngspice's noise analysis, so the s-curve is about twice as wide as the 0.10 uA recorded
before. In the sign-off run above, the model testbench estimates false counts from the channel's noise
by Rice's formula at 89 sigma or more of threshold at every corner, a rate below 10^-1700 per
second.

The block testbenches were run once at eight crossings of the supply, temperature and process
ranges on the channel with all five blocks extracted and merged (`make crossings` at commit
cb3f7a2, 2026-12-21 18:40 to 19:00 UTC; [doc/crossings.rst](doc/crossings.rst)), and met every
row there; that was before standby, the seven windows and the present reference steering, and
the crossings were not run again since. The calibration record above runs on the logic testbench's fixed tt card, and the s-curve
and pile-up records ran at commit 897d501 on a model fitted to the channel of that revision;
neither was run again on the five extracted blocks. The drift record above ran before the
present reference steering and was not run again; its code is held with the reference parked. Rows still open would stand
in [signoff/pending](signoff/pending), which CI prints; it is empty, as every block of the
specification is built and every row met. The untrimmed trip-point row is a stretch row,
printed as missed and gating nothing.

## Use

The project needs ngspice 45 (with its XSPICE code models and d_cosim's Icarus shim), Icarus
Verilog 13, OpenVAF, Magic 8.3, Netgen 1.5, KLayout 0.30 (and its Python module for the PDK's
DRC), Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6
with tcllib, GNU make, GNU patch (for the model's noise test) and the IHP SG13G2 PDK under
`$PDK_ROOT`. The layout's EXTBlock pass and its test run KLayout's Python module from
`$PYTHON_EXE` (or `python3`). `make plots` and the model's records also need gnuplot. It also needs `signoff`,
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
`make layout` draws the five analog blocks into `build/layout/` from their Magic scripts, one
block at a time, adds EXTBlock over every rppd body with a KLayout pass (`scripts/extblock.py`),
and fails when the shapes differ in number from the rppd devices of the block's schematic. Each
script also stops before it writes its GDS when a matched group's centroid is off.
`make extracted` extracts each drawn block with `signoff extract` and merges the parallel
fingers of every device again (`scripts/merge_fingers.tcl`), which is the netlist that the
channel's configuration simulates.
`make layout-plots` redraws the layout pictures in `doc/` from that GDS, the whole blocks and
close-ups of their matched arrays. `make crossings` runs the block testbenches at eight crossings of the supply,
temperature and process ranges (about 30 minutes on 8 cores, not part of CI); the results are in
[doc/crossings.rst](doc/crossings.rst).

`make model` compiles the channel's Verilog-A model with OpenVAF, and `make flow` takes the
calibration logic through the stock OpenROAD flow into `build/flow/` and prints its slack and
violations. Two long records run on the model, outside CI: `make scurve` (count probability
against pulse amplitude, with seeded noise) and `make pileup` (counts under Poisson trains of
multi-photon events). Both take their card from a `signoff sim signoff/fait.toml model` run at
tt, and draw `doc/scurve.png` and `doc/pileup.png`. `make calyield` runs 1000 calibrations of
the logic around the model at each of 1.6, 3, 4.8 and 10 Mcps of seeded Poisson dark counts
(about 2.8 CPU-hours, `CALYIELD_JOBS` runs at a time, 3 by default). `make drift` calibrates the
extracted channel at tt, holds the code and takes the trip point at 37 and 70 C. After a whole
sign-off,
`make characteristics RUN="..."` writes the datasheet's table of every row from its reports.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block (`bias`, `tia`, `postamp`, `trim_dac`, `discriminator`), the top level `fait_afe.spice` and the logic's co-simulation wrapper `fait_logic.spice` |
| `layout/` | One Magic Tcl script per block (`bias.tcl`, `tia.tcl`, `postamp.tcl`, `trim_dac.tcl`, `discriminator.tcl`), and the drawing primitives that they all source (`lib.tcl`) |
| `rtl/` | Calibration logic (`fait_cal.sv`) and its d_cosim wrapper |
| `model/` | The channel's Verilog-A model (`fait_channel.va`) |
| `flow/` | The logic's OpenROAD flow script, its settings and constraints |
| `benches/` | Plain ngspice testbenches, one per figure group, the model's block decks (`benches/model/`), and the logic's testbench and reset test |
| `scripts/` | Tcl measurements that read what the trip and count testbenches write, the matched-net capacitances of the extracted cells, the finger merge of the extracted netlists, the model's fit and records, the logic testbench's driver and the calibration record, the datasheet plots and table, and the KLayout passes (`extblock.py` and `layout_png.py`, run by KLayout's Python module) |
| `tests/` | Tests of those scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `crossings/` | The configuration that `make crossings` runs, outside CI |
| `records/` | The configuration that `make drift` runs, outside CI |
| `signoff/` | The locked specification rows, the channel's configuration (`fait.toml`), one configuration for each drawn block (`bias.toml`, `tia.toml`, `postamp.toml`, `trim_dac.toml`, `discriminator.toml`) and the pending list |
| `doc/` | Datasheet, design review and the record of design failures |
