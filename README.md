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
only instances and estimated wire loads between the blocks. The core is also
drawn (layout/rmsdet_core.py), and every bench simulates its extraction.

| Cell | Contents |
|---|---|
| rmsdet_bias | Vgs-over-rppd reference and PTAT loop, each with its own start-up, Veb-over-rppd loop on a pnpMPA, overdrive generator for the squarer tails, mirror tree, DAC current from Veb, PTAT and replica shares |
| rmsdet_core | signal and replica pairs (10u/2u), matched tails of 42 uA at tt, drain header switch; drawn common-centroid |
| rmsdet_cmsense | 50 kOhm rppd from each input to the replica gates, cap_cmim to vss |
| rmsdet_opamp | PMOS-input folded cascode into a PMOS common-source stage, Miller compensation, power-down, wake hold |
| rmsdet_lpf | rppd ladders with 16 gain taps, 1.5 pF averaging capacitors (tau 0.45 us), ripple section, two vdd/4 dividers, op-amp input switches for the wake |
| rmsdet_dac | 9-bit binary-weighted PMOS DAC, 34 nA unit, 17.5 uA quarter-length reference diode, |2 ofs - 511| units on, all into the leg of the code's sign |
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

The figures below come from `signoff run` on signoff/rmsdet.toml,
signoff/rmsdet_core.toml, signoff/rmsdet_opamp.toml and
signoff/rmsdet_crossings.toml in the CI run of commit e39c68b on a clean clone
with an empty HOME (`bash .ci/run`, 12.1 minutes on 8 cores with nothing
else running, 82.3 CPU-minutes). The detector rows simulate the drawn core
and the drawn op-amp from their layouts with capacitance extracted, and every
other block from its schematic with estimated wire loads (signoff labels such
a row "schematic", because not every block is drawn). The Source column says
which blocks are extracted. The core_squarer row simulates the extracted core
alone, and opamp_gain the extracted op-amp alone. The logic
rows simulate the RTL and the synthesised netlist in Icarus and time the
routed logic. Corners are tt (1.20 V, 27 C, vcm 0.70 V), slow (ss, wcs
passives, 1.08 V, -40 C, vcm 0.65 V) and fast (ff, bcs passives, 1.32 V,
85 C, vcm 0.75 V). The error, wake and mismatch-over-temperature rows run at
-40 and 85 C at each corner after the 27 C trim.

| Row | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt: 100 mV peak, 10 MHz, trimmed (dB) | extracted core and op-amp | -1 to 1 | -0.01 | | |
| function (dB) | extracted core and op-amp | -2 to 2 | -0.01 | +0.49 | -0.68 |
| error_40mv, -40 / 85 C (dB) | extracted core and op-amp | -2 to 2 | +0.45 / -0.84 | +0.42 / -0.84 | +0.40 / -0.96 |
| error_89mv, -40 / 85 C (dB) | extracted core and op-amp | -2 to 2 | +0.54 / -0.60 | +0.48 / -0.62 | +0.50 / -0.69 |
| error_200mv, -40 / 85 C (dB) | extracted core and op-amp | -2 to 2 | +0.65 / -0.53 | +0.72 / -0.54 | +0.61 / -0.62 |
| two_tone (dB) | extracted core and op-amp | -0.5 to 0.5 | +0.008 | +0.018 | +0.003 |
| frequency_response, 100 against 10 MHz (dB) | extracted core and op-amp | -1 to 1 | -0.006 | -0.007 | -0.005 |
| ripple, stretch (dB) | extracted core and op-amp | 0.3 | 0.064 | 0.080 | 0.036 |
| wake_settling, worst of five parts at 100 mV (us) | extracted core and op-amp | 5 | 2.33 | 2.52 | 2.49 |
| wake_40mv, project row, -40 / 85 C (us) | extracted core and op-amp | 5 | 2.38 / 2.84 | 2.72 / 3.14 | 2.02 / 2.73 |
| wake_200mv, project row, -40 / 85 C (us) | extracted core and op-amp | 5 | 2.18 / 2.63 | 2.92 / 2.93 | 1.87 / 2.44 |
| power_down_current (uA) | extracted core and op-amp | 1 | 0.016 | 0.0007 | 0.67 |
| active_power (mW) | extracted core and op-amp | 0.6 | 0.301 | | |
| amplifier_stability, phase margin (deg) | extracted core and op-amp | 60 | 108 | 98 | 136 |
| amplifier_stability_hold, project row (deg) | extracted core and op-amp | 60 | 79 | 84 | 65 |
| reference_startup, latest of reference, op-amp bias and DAC MSB (us) | extracted core and op-amp | 1 | 0.34 | 0.35 | 0.34 |
| dac_bit_before_hold, project row, hold fall less DAC MSB settling (us) | extracted core and op-amp | 0 or more | 0.59 | 0.53 | 0.69 |
| trimmed_offset, worst of 30 samples | extracted core and op-amp | 0.5 | 0.25 | | |
| untrimmed_offset, 3 sigma of 30 samples, stretch (mV) | extracted core and op-amp | none | -2.42 / +2.69 | | |
| error_40mv_vcm, project row, worst read at vcm 0.65 and 0.75 V (dB) | extracted core and op-amp | -2 to 2 | -0.19 | +0.42 | -0.96 |
| mismatch_temp_error, project row, 8 samples at -40 and 85 C (dB) | extracted core and op-amp | -2 to 2 | -1.14 to +0.69 | | |
| mismatch_temp_offset, project row, 8 samples at -40 and 85 C | extracted core and op-amp | 0.5 | 0.494 | | |
| core_squarer, vs_sig - vs_rep at 100 mV DC (mV) | extracted core | 5 to 11 | 7.62 | 9.48 | 6.40 |
| opamp_gain, open-loop gain in the difference network (dB) | extracted op-amp | 60 or more | 80.9 | 83.1 | 77.7 |
| output_noise, project row, 1 Hz to 10 MHz (mV rms) | extracted core and op-amp | 1 | 0.701 | 0.626 | 0.750 |
| model_agreement, 100 mV peak, 10 MHz (dB) | model against extracted core and op-amp | -0.5 to 0.5 | +0.008 | -0.024 | +0.007 |
| model_k, project row, K at gain code 8 (V/V^2) | extracted core and op-amp | 16 to 25 | 19.58 | 19.95 | 19.35 |
| logic_bench, failures | RTL and netlist | 0 | 0 | | |
| logic_reset, unknown outputs | RTL and netlist | 0 | 0 | | |
| logic_slack_slow, logic_slack_fast (ns) | routed logic | 0 or more | 40.34 slow, 40.14 fast | | |
| logic_routing, violations | routed logic | 0 | 0 | | |

Every stretch row of error within 1 dB is met at every corner and at -40 and
85 C, the worst being -0.96 dB at 40 mV peak, fast and 85 C. The aim of
0.5 dB is not yet met. The trim picks gain codes 8 to 9 and offset code 256 at
the three corners. The datasheet (doc/datasheet.rst) gives every figure with
its condition and source. Both drawn blocks have no DRC error and match their
schematics in LVS. The project's kit-rule script measures every N+ area
outside a well within 6.58 um (core) and 9.80 um (op-amp) of a substrate tie
(LU.b, 20 um) and finds no wide-line spacing error.

signoff/rmsdet_crossings.toml runs the detector at three corners that cross
the specification's ranges: fast_hot_low (ff, bcs passives, 1.08 V, 85 C, vcm
0.75 V), ss_bcs (ss, bcs passives, 1.08 V, -40 C, vcm 0.65 V) and ff_wcs (ff,
wcs passives, 1.32 V, -40 C, vcm 0.75 V). Its rows are the project's, and the
rows of overdrive, steering, trim range and correction drift are read at -40
and 85 C. The table below gives the same CI run, with the drawn core and
op-amp extracted and the other blocks from their schematics.

| Row | Limit | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| function, 100 mV peak, trimmed (dB) | -2 to 2 | -0.72 | +0.58 | +0.43 |
| gain_code at 27 C | 2 to 13 | 7 | 11 | 6 |
| vov, -40 / 85 C (mV), open | 150 to 200 | 142.9 / 169.3 | 162.8 / 191.6 | 146.5 / 169.6 |
| steer, -40 / 85 C (mV) | 200 or more | 202.2 / 239.4 | 230.3 / 271.0 | 207.2 / 239.9 |
| trim_range at the squarer, -40 / 85 C (mV) | 16 or more | 17.96 / 17.97 | 21.62 / 22.57 | 18.44 / 17.42 |
| correction_drift, -40 / 85 C (%), open | -2 to 2 | -0.29 / -0.27 | -1.74 / +2.63 | +2.94 / -2.79 |
| opamp_margin, detector loop (deg) | 60 or more | 138 | 91 | 105 |
| startup (us) | 1 | 0.51 | 0.38 | 0.49 |
| dac_bit_before_hold (us) | 0 or more | 0.34 | 0.22 | 0.42 |

The rows still open, the crossing rows vov and correction_drift, stand in
signoff/pending with their reasons and attempts, as do the active power above
the budget of the op-amp's wake change, a 30-sample record of the op-amp as
built, the blocks not yet drawn (the offset DAC and the common-mode sense,
whose locked corners are copied), the two modes and the DAC's headroom at
1.08 V.

Two records outside CI are in doc/records. The mismatch-over-temperature
record (30 samples at each corner, commit 9d46d37) simulates the drawn core
from its extraction and the op-amp from its schematic, with its pair in units
but its extra output sink still switched by hold. It keeps every error within
-1.08 to +1.29 dB, and 18 of its 180 offset ratios are over 0.5, up to 1.09 at
fast and 85 C. The crossings record (commit 2a5c097) runs the block benches
on their schematics at eleven crossings of the specification's ranges and
lists the blocks that miss a limit. The op-amp's block bench holds 75 deg of
phase margin or more at every crossing.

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

`make layout` draws the core and the op-amp into build/layout/rmsdet_core.gds
and build/layout/rmsdet_opamp.gds, and `make kit-rules` measures the kit's
rules LU.b and the wide-line spacings on both with the project's own script.
signoff/rmsdet_core.toml and signoff/rmsdet_opamp.toml sign the drawn blocks
off on their own (DRC, LVS, extraction, and a squarer row for the core and an
open-loop gain row for the op-amp). `make layout-plot` redraws their views in
doc/plots.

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
The CI run of commit e39c68b took 12.1 minutes on 8 cores with nothing else
running and 82.3 CPU-minutes. Later runs of the same simulations took up to
16.0 minutes and 89.9 CPU-minutes, as the machine's speed varies.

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
