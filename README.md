# rmsdet

rmsdet is a true-power detector hard macro on IHP SG13G2 for the IF automatic
gain control of a burst-mode receiver. It reads 40 to 200 mV peak differential
at 10 to 100 MHz as a DC voltage proportional to the mean square of the input,
within 2 dB after one production trim, and wakes from power-down within 5 us.

A source-coupled sg13_lv_nmos pair on a tail squares the input at its common
source node. A replica pair on a matched tail, with its gates at the sensed
input common mode, gives the same node at zero input, so common mode, tail
current and threshold cancel between the two. A resistive difference amplifier
on a two-stage Miller op-amp amplifies and averages the difference, a
binary-weighted current DAC nulls the offset, and a 4-bit rppd tap sets the
gain. The reading is vout - vzero.

After en rises, the op-amp first follows vzero while its bias comes up, so
that the averaging capacitor starts from its zero-reading state. Its inputs
then return to the network, and the reading rises with the averaging time
constant.

## 1 Block diagram

```
inp ──┬──────────────► signal pair ─ vs_sig ─┐          ┌───────────┐
      │                 (tail)               ├─► R1 ───►│           │
      └─ cm sense ─► replica pair ─ vs_rep ──┘  taps    │ op-amp    ├──┬─► vout
inn ──┘                 (tail)                  R2‖C2 ◄─┤ (Miller)  │  │
                          ▲                       ▲     └───────────┘  │
        bias reference ───┴── mirror tree ──► offset DAC          vzero ◄ (unloaded divider)
        en, gain[3:0], ofs[8:0] ─► rmsdet_ctrl ─► tap select, DAC bits, enables
```

The blocks are one file each in ip/, and the top level ip/rmsdet.spice holds
only instances and estimated wire loads between the blocks. The core, the
op-amp, the offset DAC and the common-mode sense are also drawn, each by a
short KLayout script in layout/ on the shared module layout/drawing.py, and
every detector bench simulates their extraction.

| Cell | Contents |
|---|---|
| rmsdet_bias | Vgs-over-rppd reference and PTAT loop, each with its own start-up, Veb-over-rppd loop on a pnpMPA, overdrive generator for the squarer tails, mirror tree, DAC current from Veb, PTAT and replica shares |
| rmsdet_core | signal and replica pairs (10u/2u), matched tails of 42 uA at tt, drain header switch; drawn common-centroid |
| rmsdet_cmsense | 50 kOhm rppd from each input to the replica gates, six interleaved segments a side, cap_cmim to vss; drawn |
| rmsdet_opamp | PMOS-input folded cascode into a PMOS common-source stage, Miller compensation, power-down, wake hold; drawn |
| rmsdet_lpf | rppd ladders with 16 gain taps, 1.5 pF averaging capacitors (R2 C2 0.45 us), ripple section, two vdd/4 dividers, op-amp input switches for the wake |
| rmsdet_dac | 9-bit binary-weighted PMOS DAC, 35 nA unit, bits 4 to 8 as common-centroid pieces of 16 units, bits 0 to 3 from a sub-DAC mirrored off two more pieces, \|2 ofs - 511\| units on, all into the leg of the code's sign; drawn |
| rmsdet_ctrl | one-hot tap decoder, sign-magnitude DAC steering gates and enables, SystemVerilog synthesised to sg13g2 cells |

## 2 Ports

The top cell has the following ports; digital inputs are static CMOS levels.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | DC-coupled, common mode 0.65 to 0.75 V, up to 200 mV peak differential |
| en | input | high enables; low powers down and pulls vout and vzero to vss |
| gain[3:0] | input | gain tap, 8 nominal, steps of 1.030 in ratio |
| ofs[8:0] | input | offset code, offset binary, 256 nominal, about 2.1 mV at vout a code |
| vout | output | vzero plus the reading, rated load 2 pF parallel to 100 kOhm |
| vzero | output | zero-power level (vdd/4), rated load 1 pF |

## 3 Results

The figures below come from `signoff run` on the six configurations in
signoff/ in the CI run of commit 67fa6c2 on a clean clone with an empty HOME
(`bash .ci/run`). rmsdet_core, rmsdet_opamp, rmsdet_dac, rmsdet_cmsense and
rmsdet_crossings signed off with SIGNOFF PASS, and rmsdet with SIGNOFF OPEN,
because mismatch_temp_offset is missed and listed in signoff/pending. The
detector rows simulate the four drawn blocks (core, op-amp, offset DAC and
common-mode sense) from their layouts with capacitance extracted, and the
bias block and the network from their schematics with estimated wire loads
(signoff labels such a row "schematic", because not every block is drawn).
The Source column says which blocks are extracted. The core_squarer,
opamp_gain, dac_carry and cmsense_error rows simulate one extracted block
alone. The logic
rows simulate the RTL and the synthesised netlist in Icarus and time the
routed logic. Corners are tt (1.20 V, 27 C, vcm 0.70 V), slow (ss, wcs
passives, 1.08 V, -40 C, vcm 0.65 V) and fast (ff, bcs passives, 1.32 V,
85 C, vcm 0.75 V). The error, wake and mismatch-over-temperature rows run at
-40 and 85 C at each corner after the 27 C trim.

| Row | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt: 100 mV peak, 10 MHz, trimmed (dB) | extracted blocks | -1 to 1 | -0.04 |  |  |
| function (dB) | extracted blocks | -2 to 2 | -0.04 | +0.23 | -0.31 |
| error_40mv, -40 / 85 C (dB) | extracted blocks | -2 to 2 | +0.41 / -0.31 | +0.45 / -0.24 | +0.45 / -0.36 |
| error_89mv, -40 / 85 C (dB) | extracted blocks | -2 to 2 | +0.20 / -0.34 | +0.24 / -0.27 | +0.28 / -0.31 |
| error_200mv, -40 / 85 C (dB) | extracted blocks | -2 to 2 | +0.23 / -0.35 | +0.27 / -0.29 | +0.33 / -0.30 |
| error_40mv_flat, error_89mv_flat, error_200mv_flat, project rows, same figures (dB) | extracted blocks | -0.5 to 0.5 | met | met | met |
| two_tone (dB) | extracted blocks | -0.5 to 0.5 | +0.007 | +0.020 | -0.001 |
| frequency_response, 100 against 10 MHz (dB) | extracted blocks | -1 to 1 | -0.006 | -0.007 | -0.005 |
| ripple, stretch (dB) | extracted blocks | 0.3 | 0.066 | 0.078 | 0.041 |
| wake_settling, worst of five parts at 100 mV (us) | extracted blocks | 5 | 2.33 | 2.47 | 2.43 |
| wake_40mv, project row, -40 / 85 C (us) | extracted blocks | 5 | 2.22 / 2.53 | 2.62 / 2.83 | 1.92 / 2.49 |
| wake_200mv, project row, -40 / 85 C (us) | extracted blocks | 5 | 2.22 / 2.58 | 2.47 / 2.82 | 1.87 / 2.43 |
| power_down_current (uA) | extracted blocks | 1 | 0.017 | 0.0008 | 0.68 |
| active_power (mW) | extracted blocks | 0.6 | 0.287 |  |  |
| amplifier_stability, phase margin (deg) | extracted blocks | 60 | 109 | 100 | 134 |
| amplifier_stability_hold, project row (deg) | extracted blocks | 60 | 82 | 85 | 69 |
| reference_startup, latest of reference, op-amp bias and the DAC's bit currents (us) | extracted blocks | 1 | 0.56 | 0.53 | 0.61 |
| dac_bit_before_hold, project row, hold fall less the later of a main piece and a sub-unit settling, offset code 0 (us) | extracted blocks | 0 or more | 0.25 | 0.31 | 0.30 |
| trimmed_offset, worst of 30 samples | extracted blocks | 0.5 | 0.26 |  |  |
| untrimmed_offset, 3 sigma of 30 samples, stretch (mV) | extracted blocks | none | 2.14 |  |  |
| error_40mv_vcm, project row, worst read at vcm 0.65 and 0.75 V (dB) | extracted blocks | -2 to 2 | +0.07 | +0.43 | -0.36 |
| mismatch_temp_error, project row, 8 samples at -40 and 85 C (dB) | extracted blocks | -2 to 2 | -0.69 to +0.87 |  |  |
| mismatch_temp_offset, project row, 8 samples at -40 and 85 C | extracted blocks | 0.5 | 0.642 (pending) |  |  |
| core_squarer, vs_sig - vs_rep at 100 mV DC (mV) | extracted core | 5 to 11 | 7.62 | 9.48 | 6.40 |
| opamp_gain, open-loop gain in the difference network (dB) | extracted op-amp | 60 or more | 80.9 | 83.1 | 77.7 |
| dac_carry, step from word 255 to 256 (LSB) | extracted DAC | 0.5 to 1.5 | 0.92 | 1.22 | 0.99 |
| dac_carry_spread, one sigma of 30 samples (LSB) | extracted DAC | 0.33 | 0.31 |  |  |
| cmsense_error, vcm against the input's common mode, 200 mV peak, 10 MHz (mV) | extracted common-mode sense | 0.1 | 0.0056 | 0.0055 | 0.0056 |
| output_noise, project row, 1 Hz to 10 MHz (mV rms) | extracted blocks | 1 | 0.696 | 0.626 | 0.735 |
| model_agreement, 100 mV peak, 10 MHz (dB) | model against extracted blocks | -0.5 to 0.5 | +0.008 | +0.007 | +0.007 |
| model_k, project row, K at gain code 8 (V/V^2) | extracted blocks | 16 to 25 | 19.76 | 20.60 | 18.95 |
| logic_bench, failures | RTL and netlist | 0 | 0 | | |
| logic_reset, unknown outputs | RTL and netlist | 0 | 0 | | |
| logic_slack_slow, logic_slack_fast (ns) | routed logic | 0 or more | 40.30 slow, 40.12 fast | | |
| logic_routing, violations | routed logic | 0 | 0 | | |

Every error row is met within 0.5 dB at every corner and at -40 and 85 C,
the worst being +0.45 dB at 40 mV peak, slow and -40 C, so the project rows
that hold the error to 0.5 dB are met as well. The trim picks gain codes 7
to 10 and offset code 257 at the three corners. The datasheet
(doc/datasheet.rst) gives every figure with its condition and source. The
four drawn blocks have no DRC error and match their schematics in LVS. The
project's kit-rule script measures every N+ area outside a well within
6.58 um (core), 9.80 um (op-amp) and 2.00 um (DAC) of a substrate tie (LU.b,
20 um); the common-mode sense has none. It finds no wide-line spacing error.

signoff/rmsdet_crossings.toml runs the detector at three corners that cross
the specification's ranges: fast_hot_low (ff, bcs passives, 1.08 V, 85 C, vcm
0.75 V), ss_bcs (ss, bcs passives, 1.08 V, -40 C, vcm 0.65 V) and ff_wcs (ff,
wcs passives, 1.32 V, -40 C, vcm 0.75 V). Its rows are the project's, and the
rows of overdrive, overdrive drift, steering, trim range and correction
drift are read at -40 and 85 C. The table below gives the same CI run, with
the four drawn blocks extracted and the others from their schematics.

| Row | Limit | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| function, 100 mV peak, trimmed (dB) | -2 to 2 | -0.34 | +0.24 | +0.24 |
| gain_code at 27 C | 2 to 13 | 9 | 10 | 7 |
| vov, -40 / 85 C (mV) | 150 to 200 | 168.8 / 160.9 | 172.6 / 164.6 | 161.5 / 157.0 |
| vov_drift, project row, -40 / 85 C against 27 C (%) | -4 to 4 | +2.61 / -2.16 | +2.19 / -2.54 | +1.68 / -1.17 |
| steer, -40 / 85 C (mV) | 200 or more | 238.7 / 227.6 | 244.0 / 232.7 | 228.4 / 222.0 |
| trim_range at the squarer, -40 / 85 C (mV) | 16 or more | 20.98 / 20.93 | 21.26 / 21.60 | 20.21 / 19.93 |
| correction_drift, -40 / 85 C (%) | -2 to 2 | +0.35 / -0.05 | +0.34 / +1.83 | +0.31 / -1.15 |
| opamp_margin, detector loop (deg) | 60 or more | 137 | 93 | 107 |
| startup (us) | 1 | 0.61 | 0.47 | 0.53 |
| dac_bit_before_hold (us) | 0 or more | 0.24 | 0.13 | 0.39 |
| offset_neg_200mv, a part about 3 mV off, trimmed at 27 C (dB) | -1 to 1 | -0.32 | +0.34 | +0.30 |
| offset_pos_200mv, a part about 3 mV off the other way (dB) | -1 to 1 | -0.34 | +0.26 | +0.26 |

signoff/pending lists what is still open, with its reasons: the active
power above the budget of the op-amp's wake change, the offset ratios over
0.5 in the mismatch-over-temperature record and in two of the 16 values of
mismatch_temp_offset, the DAC's settling at offset code 263, where every
piece is off, and the two modes.

Two records outside CI are in doc/records, both made on commit ea04dfd,
whose circuit is that of c97ea39, before the DAC and the common-mode sense
were drawn; they have not been made again since. The
mismatch-over-temperature record (30 samples at each corner) simulates the
drawn core and op-amp from their extraction. It keeps every error within
-1.62 to +1.26 dB, and 20 of its 180 offset ratios are over 0.5, up to 1.075
at fast and -40 C, from the op-amp's own offset drift. The crossings record
runs the block benches on their schematics at eleven crossings of the
specification's ranges, and the core bench at 21 points, seven sets of
process, passives and supply at -40, 27 and 85 C. Every block meets every
limit there, and the overdrive lies within 154.3 to 175.8 mV and within
-2.45 to +2.61 % of its set's 27 C value.

## 4 Set-up

The project needs the tools on this machine: ngspice with the kit's OSDI
models, OpenVAF, Yosys with read_slang, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts in $FLOW_HOME, KLayout's Python module (in $PYTHON_EXE),
Python 3.11 and `signoff`, the project's tested sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; the rows and parts still open are listed in signoff/pending.

Run a 100 mV-peak tone at 10 MHz through the detector trimmed at typical, and
print its reading (reading_mv) and error (error_db):

    make && signoff sim signoff/rmsdet.toml function --corner tt

Pass the tests (trim package and bench measurements):

    make test

`make layout` draws the core, the op-amp, the offset DAC and the common-mode
sense into build/layout/, and `make kit-rules` measures the kit's rules LU.b
and the wide-line spacings on each with the project's own script.
signoff/rmsdet_core.toml, signoff/rmsdet_opamp.toml, signoff/rmsdet_dac.toml
and signoff/rmsdet_cmsense.toml sign the drawn blocks off on their own (DRC,
LVS, extraction, and a row on each block alone: the squarer output, the
op-amp's open-loop gain, the DAC's step at its carry into the top bit with
its mismatch spread, and the sensed common mode). `make layout-plot` redraws
their views in doc/plots.

`make model` compiles the Verilog-A model (model/rmsdet.va) into
build/model/rmsdet.osdi. `make logic` runs the logic's self-checking testbench
and reset test in Icarus, and `make flow` takes the logic through the kit's
OpenROAD flow. `make plots` draws the datasheet's plots into doc/plots with
matplotlib, which it installs into its own venv.

`bash .ci/run` builds everything from source, runs the tests and the kit-rule
script, runs `signoff run` on each configuration in signoff/ and prints
signoff/pending. It ends by printing its own CPU time and that of every
process it waited for, even when a step fails. CI is budgeted at 120
CPU-minutes, so that a machine with 2 cores finishes it within about an hour.
The CI run of commit 67fa6c2 took 19 minutes on 8 cores with nothing else
running and 110.8 CPU-minutes. The CI runs of 0a0e397, 13c7f60 and 3c87545,
which ran the same simulations, took 114.6, 108.0 and 117.7 CPU-minutes. The drawn DAC adds 85 devices to every
detector run (410 MOS devices in a tone deck against 325), and the CI run of
027fa7a, before the detector configurations named the KLU solver and before
the mismatch bench dropped its 100 mV tone, took 139.0 CPU-minutes. The CI
run of 2fb97a7, with the DAC from its schematic, took 97.3 CPU-minutes, and
the same machine's speed moves the total by about 10 %.

`make bench-cost` signs every configuration off with tools/cpu/ngspice first
on PATH, which logs the CPU time of each ngspice run, and tools/bench_cost.py
sums them by bench. The sign-off budget record (doc/records/bench_cost.rst)
gives each bench's cost against its budget line, and tools/compare_values.py
compares the row values of two runs against a tenth of each row's margin.

Three records are too long for CI and are made by make targets, which write
their results into doc/records/ whether the limits are met or not:
`make mismatch-temperature` (30 mismatch samples trimmed at 27 C at each
corner and read at -40 and 85 C), `make crossings` (each block's bench at
the crossings of the specification's ranges) and `make law-sweep` (the
model's law from 20 to 200 mV peak at each corner, with transistor points).

The block testbenches used in design are in benches/block/. Each includes a
file header.spice from its run folder, which holds the corner's model
libraries, .temp and vdd, and they are not part of sign-off.
