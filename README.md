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
| rmsdet_bias | Vgs-over-rppd reference and PTAT loop, each with its own start-up, mirror tree, DAC current mix |
| rmsdet_core | signal and replica pairs (10u/2u), matched 40 uA tails, drain header switch; drawn common-centroid |
| rmsdet_cmsense | 50 kOhm rppd from each input to the replica gates, cap_cmim to vss |
| rmsdet_opamp | PMOS-input folded cascode into a PMOS common-source stage, Miller compensation, power-down, wake hold |
| rmsdet_lpf | rppd ladders with 16 gain taps, 1.5 pF averaging capacitors (tau 0.45 us), ripple section, two vdd/4 dividers, op-amp input switches for the wake |
| rmsdet_dac | 9-bit binary-weighted PMOS DAC, 29 nA unit, 30 uA reference diode, each bit steered between the two legs |
| rmsdet_ctrl | one-hot tap decoder, DAC steering gates and enables, SystemVerilog synthesised to sg13g2 cells |

## 2 Ports

The top cell has the following ports; digital inputs are static CMOS levels.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | DC-coupled, common mode 0.65 to 0.75 V, up to 200 mV peak differential |
| en | input | high enables; low powers down and pulls vout and vzero to vss |
| gain[3:0] | input | gain tap, 8 nominal, steps of 1.030 in ratio |
| ofs[8:0] | input | offset code, offset binary, 256 nominal, about 1.75 mV at vout a code |
| vout | output | vzero plus the reading, rated load 2 pF parallel to 100 kOhm |
| vzero | output | zero-power level (vdd/4), rated load 1 pF |

## 3 Results

Every figure below is from the schematic: transistor-level SPICE of every
block with estimated wire loads, no layout extracted. They were made by
`signoff run signoff/rmsdet.toml` in the CI run of commit ea06fec, except the
power-down and start-up rows, which come from the clean copy that the faults
check of `signoff run signoff/rmsdet.toml --only faults` simulated on the same
circuits (that CI run could not read the logic netlist for its two decks).
Corners are tt (1.20 V, 27 C, vcm 0.70 V), slow (ss, wcs passives, 1.08 V,
-40 C, vcm 0.65 V) and fast (ff, bcs passives, 1.32 V, 85 C, vcm 0.75 V); the
error rows run at -40 and 85 C at each corner after the 27 C trim.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt: 100 mV peak, 10 MHz, trimmed (dB) | -1 to 1 | -0.08 | | |
| function (dB) | -2 to 2 | -0.08 | +0.89 | -0.63 |
| error_40mv, -40 / 85 C (dB) | -2 to 2 | +0.44 / -0.79 | +0.96 / -0.27 | +0.42 / -0.63 |
| error_89mv, -40 / 85 C (dB) | -2 to 2 | +0.71 / -0.70 | +0.89 / -0.59 | +0.64 / -0.63 |
| error_200mv, -40 / 85 C (dB) | -2 to 2 | +0.84 / -0.66 | +1.19 / -0.60 | +0.76 / -0.62 |
| two_tone (dB) | -0.5 to 0.5 | +0.07 | +0.10 | +0.06 |
| frequency_response, 100 against 10 MHz (dB) | -1 to 1 | -0.005 | -0.006 | -0.004 |
| ripple, stretch (dB) | 0.3 | 0.06 | 0.10 | 0.03 |
| wake_settling, worst of nominal and two 3 mV offset parts (us) | 5 | 3.37 | 3.27 | 3.53 |
| power_down_current (uA) | 1 | 0.007 | 0.0005 | 0.36 |
| active_power (mW) | 0.6 | 0.242 | | |
| amplifier_stability, phase margin (deg) | 60 | 102 | 93 | 130 |
| reference_startup, later of reference and DAC (us) | 1 | 0.17 | 0.16 | 0.19 |
| trimmed_offset, worst of 30 samples | 0.5 | 0.23 | | |
| untrimmed_offset, 3 sigma of 30 samples, stretch (mV) | none | 2.88 | | |
| error_40mv_vcm, project row, read at vcm 0.65 and 0.75 V (dB) | -2 to 2 | -0.31 | +0.96 | -0.66 |

The stretch rows of error within 1 dB are met except error_200mv_stretch at the
slow corner and -40 C (+1.19 dB). The rows model_agreement and logic_* have no
bench yet and stand in signoff/pending with every part not built.

Across the 30 mismatch samples of the same run, the untrimmed offset at the
squarer output is 0.93 mV one sigma, the chosen offset codes span 230 to 292,
the DAC steps either side of the chosen code span 1.60 to 1.90 mV at vout
(1.75 mV nominal), and the trimmed 100 mV-peak error spans -0.08 to +0.07 dB.
The DAC current times a 30 kOhm rppd, printed by the startup deck, is 225 mV
at tt, 251 mV at slow and 183 mV at fast.

## 4 Set-up

The project needs the tools on this machine: ngspice with the kit's OSDI
models, Yosys with read_slang, KLayout's Python module (in $PYTHON_EXE),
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

`bash .ci/run` builds everything from source, runs the tests and the kit-rule
script, runs `signoff run` on each configuration in signoff/ and prints
signoff/pending.

Two records are too long for CI and are made by make targets, which write
their results into doc/records/ whether the limits are met or not:
`make mismatch-temperature` (30 mismatch samples trimmed at 27 C at each
corner and read at -40 and 85 C) and `make crossings` (each block's bench at
the crossings of the specification's ranges).

The block testbenches used in design are in benches/block/. Each includes a
file header.spice from its run folder, which holds the corner's model
libraries, .temp and vdd, and they are not part of sign-off.
