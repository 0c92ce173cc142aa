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
| rmsdet_bias | Vgs-over-rppd reference and PTAT loop, each with its own start-up, overdrive generator for the squarer tails, mirror tree, three-share DAC current |
| rmsdet_core | signal and replica pairs (10u/2u), matched tails of 42 uA at tt, drain header switch; drawn common-centroid |
| rmsdet_cmsense | 50 kOhm rppd from each input to the replica gates, cap_cmim to vss |
| rmsdet_opamp | PMOS-input folded cascode into a PMOS common-source stage, Miller compensation, power-down, wake hold |
| rmsdet_lpf | rppd ladders with 16 gain taps, 1.5 pF averaging capacitors (tau 0.45 us), ripple section, two vdd/4 dividers, op-amp input switches for the wake |
| rmsdet_dac | 9-bit binary-weighted PMOS DAC, 34 nA unit, 17.5 uA quarter-length reference diode, each bit steered between the two legs |
| rmsdet_ctrl | one-hot tap decoder, DAC steering gates and enables, SystemVerilog synthesised to sg13g2 cells |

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

The figures below come from `signoff run signoff/rmsdet.toml` and
`signoff run signoff/rmsdet_core.toml` in the CI run of commit f1e2b7e on a
clean clone with an empty environment (`bash .ci/run`, 33.2 minutes on 8
cores, above the 30-minute aim). The detector rows simulate the drawn core from
its layout with capacitance extracted, and every other block from its
schematic with estimated wire loads (signoff labels such a row "schematic",
because not every block is drawn). The core_squarer row simulates the
extracted core alone. The logic rows simulate the RTL and the synthesised
netlist in Icarus and time the routed logic. Corners are tt (1.20 V, 27 C,
vcm 0.70 V), slow (ss, wcs passives, 1.08 V, -40 C, vcm 0.65 V) and fast (ff,
bcs passives, 1.32 V, 85 C, vcm 0.75 V). The error, wake and
mismatch-over-temperature rows run at -40 and 85 C at each corner after the
27 C trim.

| Row | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt: 100 mV peak, 10 MHz, trimmed (dB) | extracted core | -1 to 1 | -0.01 | | |
| function (dB) | extracted core | -2 to 2 | -0.01 | +0.89 | -0.57 |
| error_40mv, -40 / 85 C (dB) | extracted core | -2 to 2 | +0.84 / -0.40 | +0.93 / -0.39 | +0.78 / -0.31 |
| error_89mv, -40 / 85 C (dB) | extracted core | -2 to 2 | +0.79 / -0.61 | +0.88 / -0.61 | +0.71 / -0.56 |
| error_200mv, -40 / 85 C (dB) | extracted core | -2 to 2 | +0.85 / -0.64 | +1.19 / -0.60 | +0.77 / -0.60 |
| two_tone (dB) | extracted core | -0.5 to 0.5 | +0.008 | +0.016 | -0.001 |
| frequency_response, 100 against 10 MHz (dB) | extracted core | -1 to 1 | -0.005 | -0.006 | -0.004 |
| ripple, stretch (dB) | extracted core | 0.3 | 0.066 | 0.097 | 0.034 |
| wake_settling, worst of three parts (us) | extracted core | 5 | 1.93 | 2.12 | 1.88 |
| wake_40mv, project row, -40 / 85 C (us) | extracted core | 5 | 2.12 / 2.08 | 2.52 / 2.38 | 1.78 / 1.84 |
| wake_200mv, project row, -40 / 85 C (us) | extracted core | 5 | 1.72 / 2.08 | 2.57 / 2.43 | 1.47 / 1.88 |
| power_down_current (uA) | extracted core | 1 | 0.010 | 0.0006 | 0.46 |
| active_power (mW) | extracted core | 0.6 | 0.275 | | |
| amplifier_stability, phase margin (deg) | extracted core | 60 | 88 | 79 | 110 |
| amplifier_stability_hold, project row, open (deg) | extracted core | 60 | 40 | 44 | 30 |
| reference_startup, latest of reference, op-amp tail and DAC MSB (us) | extracted core | 1 | 0.77 | 0.74 | 0.84 |
| trimmed_offset, worst of 30 samples | extracted core | 0.5 | 0.22 | | |
| untrimmed_offset, 3 sigma of 30 samples, stretch (mV) | extracted core | none | 2.16 | | |
| error_40mv_vcm, project row, read at vcm 0.65 and 0.75 V (dB) | extracted core | -2 to 2 | +0.11 | +0.93 | -0.33 |
| mismatch_temp_error, project row, 8 samples at -40 and 85 C (dB) | extracted core | -2 to 2 | -1.01 to +0.97 | | |
| mismatch_temp_offset, project row, 8 samples at -40 and 85 C, open | extracted core | 0.5 | 0.57 | | |
| core_squarer, vs_sig - vs_rep at 100 mV DC (mV) | extracted core | 5 to 11 | 7.62 | 9.48 | 6.40 |
| output_noise, project row, 1 Hz to 10 MHz (mV rms) | extracted core | 1 | 0.708 | 0.628 | 0.751 |
| model_agreement, 100 mV peak, 10 MHz (dB) | model against extracted core | -0.5 to 0.5 | -0.009 | -0.071 | -0.009 |
| model_k, project row, K at gain code 8 (V/V^2) | extracted core | 16 to 25 | 19.91 | 19.55 | 20.37 |
| logic_bench, failures | RTL and netlist | 0 | 0 | | |
| logic_reset, unknown outputs | RTL and netlist | 0 | 0 | | |
| logic_slack_slow, logic_slack_fast (ns) | routed logic | 0 or more | 40.34 slow, 40.14 fast | | |
| logic_routing, violations | routed logic | 0 | 0 | | |

The datasheet (doc/datasheet.rst) gives every figure with its condition and source. The drawn core has no DRC error and matches its schematic in LVS. The
project's kit-rule script measures every N+ area outside a well within 6.58 um
of a substrate tie (LU.b, 20 um) and finds no wide-line spacing error. The
stretch rows of error within 1 dB are met except error_200mv_stretch at the
slow corner and -40 C (+1.19 dB). The rows still open, amplifier_stability_hold
and mismatch_temp_offset, stand in signoff/pending with the misses of the
records below.

Two records outside CI are in doc/records. The mismatch-over-temperature
record (commit 04096c3, 30 samples at each corner) keeps every error within
-1.46 to +1.27 dB, and 25 of its 180 offset ratios are over 0.5, up to 0.97 at
fast and 85 C. The crossings record (commit 04096c3) lists the blocks that miss
a limit at the crossings of the specification's ranges.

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

`make layout` draws the core into build/layout/rmsdet_core.gds, and
`make kit-rules` measures the kit's rules LU.b and the wide-line spacings on
it with the project's own script. signoff/rmsdet_core.toml signs the drawn
core off on its own (DRC, LVS, extraction and a squarer row).

`make model` compiles the Verilog-A model (model/rmsdet.va) into
build/model/rmsdet.osdi. `make logic` runs the logic's self-checking testbench
and reset test in Icarus, and `make flow` takes the logic through the kit's
OpenROAD flow. `make plots` draws the datasheet's plots into doc/plots with
matplotlib, which it installs into its own venv.

`bash .ci/run` builds everything from source, runs the tests and the kit-rule
script, runs `signoff run` on each configuration in signoff/ and prints
signoff/pending.

Three records are too long for CI and are made by make targets, which write
their results into doc/records/ whether the limits are met or not:
`make mismatch-temperature` (30 mismatch samples trimmed at 27 C at each
corner and read at -40 and 85 C), `make crossings` (each block's bench at
the crossings of the specification's ranges) and `make law-sweep` (the
model's law from 20 to 200 mV peak at each corner, with transistor points).

The block testbenches used in design are in benches/block/. Each includes a
file header.spice from its run folder, which holds the corner's model
libraries, .temp and vdd, and they are not part of sign-off.
