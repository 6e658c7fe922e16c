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

RESULTS_TABLE

Every figure comes from the schematic with estimated wire loads: no block is drawn yet, so none is
extracted. Rows still open, and the parts of the design not built yet, are listed in
[signoff/pending](signoff/pending), which CI prints.

## Use

The project needs ngspice 45 (with its XSPICE code models and d_cosim's Icarus shim), Icarus
Verilog 13, Tcl 8.6, GNU make and the IHP SG13G2 PDK under `$PDK_ROOT`. It also needs `signoff`,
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

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block (`bias`, `tia`, `postamp`, `trim_dac`, `discriminator`), the top level `fait_afe.spice` and the logic's co-simulation wrapper `fait_logic.spice` |
| `rtl/` | Calibration logic (`fait_cal.sv`) and its d_cosim wrapper |
| `benches/` | Plain ngspice testbenches, one per figure group |
| `scripts/` | Tcl measurements that read what the trip and count testbenches write |
| `tests/` | Tests of those scripts, with their inputs in `tests/cases/` |
| `signoff/` | The locked specification rows, the project's configuration and the pending list |
| `doc/` | Datasheet, design review and the record of design failures |
