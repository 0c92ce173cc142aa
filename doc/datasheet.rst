=======================
rmsdet datasheet
=======================

1 Design
========

rmsdet is a true-power detector hard macro on IHP SG13G2 for the IF automatic
gain control of a burst-mode receiver. It reads 40 to 200 mV peak differential
at 10 to 100 MHz as a DC voltage proportional to the mean square of the input,
within 2 dB after one production trim at 27 C, and it wakes from power-down
within 5 us.

A source-coupled sg13_lv_nmos pair on a tail squares the input at its common
source node (vs_sig). A replica pair on a matched tail, with its gates at the
sensed input common mode, gives the same node at zero input (vs_rep), so
common mode, tail current and threshold cancel between the two. A resistive
difference amplifier on a two-stage Miller op-amp amplifies vs_sig - vs_rep
by about 26 and averages it with the time constant tau of section 13. The
model fitted to the detector with its drawn blocks extracted gives 0.68 to
0.72 us at the three corners in the CI run of commit 67fa6c2, and the time
constant is longer with slow devices at 85 C. R2 C2 alone is 0.45 us, and
the op-amp's loop gain near the averaging pole lengthens it. A
binary-weighted current DAC nulls the offset, and a 4-bit rppd tap sets the
gain. The reading is vout - vzero, so the absolute level of vzero (vdd/4)
drops out.

The tails are set for a fixed overdrive rather than a fixed current, because
the squarer's gain K follows one over the pair's overdrive. An overdrive
generator in the bias block holds the gate of a replica of half a pair
finger a shift above a weak-inversion diode, and both tails copy the
replica's current. The shift is a current through an rppd: mostly the Veb of
a pnpMPA over rppd, held by a small amplifier loop, with a PTAT share and a
small reference share, less a copy of the replica current. The overdrive so
stays within 154 to 176 mV at every process, passives and supply, and it
falls by 2 to 3 % from -40 to 85 C, which offsets part of the network's
gain drift.

The offset DAC turns only |2 ofs - 511| units on, all into the leg of the
code's sign, so a leg of the network carries only the current that its code
needs. Bits 4 to 8 are pieces of 16 units, and bits 0 to 3 a sub-DAC whose
own diode two more pieces feed through an NMOS mirror, so the drawn DAC is
119 devices where 511 unit fingers would have doubled every simulation of
the detector. Its reference current is a Veb share and a PTAT share less a copy of
the replica current, so that its correction at the squarer holds within 2 %
over temperature.

After en rises, the op-amp follows vzero while its bias comes up, so that the
averaging capacitor starts from its zero-reading state. While it follows,
1.8 pF more Miller capacitance keeps that loop stable. A timer in the op-amp,
fed by a copy of its bias, ends the hold after the follower has settled, and
the inputs return to the network. The reading then rises from zero with the
averaging time constant.

The block diagram below shows the signal path.

::

    inp --+----------------> signal pair - vs_sig --+          +-----------+
          |                  (tail)                 +-> R1 --->|           |
          +- cm sense -> replica pair - vs_rep -----+  taps    | op-amp    +--+--> vout
    inn --+                  (tail)                    R2||C2 <+ (Miller)  |  |
                               ^                         ^     +-----------+  |
            bias reference ----+---- mirror tree --> offset DAC          vzero (divider)
            en, gain[3:0], ofs[8:0] --> rmsdet_ctrl --> tap select, DAC bits, enables

2 Pins
======

The macro has the following pins. The digital inputs are static CMOS levels.

============  =========  =========================================================
Pin           Direction  Description
============  =========  =========================================================
vdd, vss      supply     1.08 to 1.32 V
inp, inn      input      DC-coupled, common mode 0.65 to 0.75 V, up to 200 mV peak
                         differential
en            input      high enables; low powers down and pulls vout and vzero to
                         vss
gain[3:0]     input      gain tap, 8 nominal, steps of 1.030 in ratio
ofs[8:0]      input      offset code, offset binary, 256 nominal, about 2.1 mV at
                         vout a code
vout          output     vzero plus the reading, rated load 2 pF parallel to
                         100 kOhm
vzero         output     zero-power level, vdd/4, rated load 1 pF
============  =========  =========================================================

3 Operating conditions
======================

The detector is specified over the following conditions. Signoff runs each
row at three corners, which the table of section 5 names.

=========================  =====================================================
Condition                  Range
=========================  =====================================================
Supply                     1.08 to 1.32 V
Junction temperature       -40 to 85 C
Input common mode          0.65 to 0.75 V
Input                      20 to 200 mV peak differential, 10 to 100 MHz
Corners                    tt: 1.20 V, 27 C, vcm 0.70 V; slow: ss devices, wcs
                           passives, 1.08 V, -40 C, vcm 0.65 V; fast: ff devices,
                           bcs passives, 1.32 V, 85 C, vcm 0.75 V
=========================  =====================================================

4 Trim procedure
================

Each part is trimmed once at 27 C by the Python package rmsdet_trim, which
applies DC differential levels and reads vout - vzero:

1. The offset is stepped out of any clip in 32-code steps and nulled at gain
   code 8 from two readings that measure the DAC step.
2. The gain code comes from the mean of the slopes at +100 and -100 mV, which
   sets K nearest 20 V/V^2 in ratio, and it is confirmed by a measurement.
3. The offset is nulled again at that gain code, and the five codes around the
   null are searched for the smallest zero-input reading.

The procedure refuses a part whose readings are missing, not finite or
clipped, or whose DAC step is too small. Across 30 mismatch samples at tt it
takes 8 to 13 readings.

5 Electrical characteristics
============================

Every figure below is from the CI run of commit 67fa6c2 (`bash .ci/run` on a
clean clone with an empty HOME, which runs `signoff run` on every
configuration in signoff/). The detector rows simulate the four drawn blocks
(core, op-amp, offset DAC and common-mode sense) from their capacitance
extraction and the bias block and the network from their schematics with
estimated wire loads. The error rows are read at -40 and 85 C after the 27 C
trim.

.. list-table::
   :header-rows: 1
   :widths: 26 26 10 18 20

   * - Parameter
     - Condition
     - Limit
     - Figures (tt / slow / fast)
     - Source
   * - Error at 100 mV peak
     - 10 MHz, trimmed, corner temperature
     - +/-2 dB
     - -0.04 / +0.23 / -0.31 dB
     - extracted blocks
   * - Error at 40 mV peak
     - 10 MHz, -40 / 85 C
     - +/-2 dB, and +/-0.5 dB (project row)
     - +0.41, -0.31 / +0.45, -0.24 / +0.45, -0.36 dB
     - extracted blocks
   * - Error at 89 mV peak
     - 10 MHz, -40 / 85 C
     - +/-2 dB, and +/-0.5 dB (project row)
     - +0.20, -0.34 / +0.24, -0.27 / +0.28, -0.31 dB
     - extracted blocks
   * - Error at 200 mV peak
     - 10 MHz, -40 / 85 C
     - +/-2 dB, and +/-0.5 dB (project row)
     - +0.23, -0.35 / +0.27, -0.29 / +0.33, -0.30 dB
     - extracted blocks
   * - Two equal tones against one
     - same mean square, 10 MHz
     - +/-0.5 dB
     - +0.007 / +0.020 / -0.001 dB
     - extracted blocks
   * - Frequency response
     - 100 MHz against 10 MHz, 100 mV peak
     - +/-1 dB
     - -0.006 / -0.007 / -0.005 dB
     - extracted blocks
   * - Ripple at vout
     - 10 MHz, 100 mV peak
     - 0.3 dB (stretch)
     - 0.066 / 0.078 / 0.041 dB
     - extracted blocks
   * - Wake to within 0.5 dB
     - 100 mV peak, nominal, two 3 mV offset parts, a 150 ns sleep and a 3-sigma short hold, corner temperature
     - 5 us
     - 2.33 / 2.47 / 2.43 us
     - extracted blocks
   * - Wake to within 0.5 dB
     - 40 mV peak, nominal, two 3 mV offset parts, a 150 ns sleep and a 3-sigma short hold, -40 / 85 C
     - 5 us
     - 2.22, 2.53 / 2.62, 2.83 / 1.92, 2.49 us
     - extracted blocks
   * - Wake to within 0.5 dB
     - 200 mV peak, nominal and offset parts, -40 / 85 C
     - 5 us
     - 2.22, 2.58 / 2.47, 2.82 / 1.87, 2.43 us
     - extracted blocks
   * - Reference start-up
     - latest of reference, op-amp bias and the DAC's bit currents, from en
     - 1 us
     - 0.56 / 0.53 / 0.61 us
     - extracted blocks
   * - DAC bit before the wake hold
     - hold falling less the later of a main piece and a sub-unit within 2 % of final, offset code 0 (project row)
     - 0 us or more
     - 0.25 / 0.31 / 0.30 us
     - extracted blocks
   * - Active power
     - tt, zero input
     - 0.6 mW
     - 0.287 mW
     - extracted blocks
   * - Power-down current
     - en low, inputs at vcm
     - 1 uA
     - 0.017 / 0.0008 / 0.68 uA
     - extracted blocks
   * - Amplifier phase margin
     - detector loop, rated load
     - 60 deg
     - 109 / 100 / 134 deg
     - extracted blocks
   * - Follower phase margin during the wake hold
     - hold forced high, network and rated load (project row)
     - 60 deg
     - 82 / 85 / 69 deg
     - extracted blocks
   * - Trimmed offset over temperature
     - 8 mismatch samples at tt, trimmed at 27 C, read at -40 and 85 C (project row)
     - 0.5
     - 0.642 (worst, pending)
     - extracted blocks
   * - Trimmed offset
     - 30 mismatch samples, 27 C, zero reading over 20 mV-peak reading
     - 0.5
     - 0.26 (worst, tt)
     - extracted blocks
   * - Untrimmed offset
     - 30 mismatch samples, squarer output, 3 sigma
     - none
     - 2.14 mV (tt)
     - extracted blocks
   * - Squarer output
     - vs_sig - vs_rep at 100 mV DC, core alone
     - 5 to 11 mV
     - 7.62 / 9.48 / 6.40 mV
     - extracted core
   * - Op-amp open-loop gain
     - difference network, 100 kOhm and 2 pF, 5 uA bias, op-amp alone (project row)
     - 60 dB
     - 80.9 / 83.1 / 77.7 dB
     - extracted op-amp
   * - Output noise
     - vout - vzero, 1 Hz to 10 MHz, zero input, nominal codes
     - 1 mV rms
     - 0.696 / 0.626 / 0.735 mV rms
     - extracted blocks, .noise
   * - Model against transistors
     - 100 mV peak, 10 MHz, same codes
     - +/-0.5 dB
     - +0.008 / +0.007 / +0.007 dB
     - model and extracted blocks
   * - Gain K at gain code 8
     - 27 C, DC levels of the trim
     - 16 to 25 V/V^2
     - 19.76 / 20.60 / 18.95 V/V^2
     - extracted blocks
   * - Logic function and reset
     - every gain code, all 512 offset codes, en both ways; 51 reset cases
     - 0 failures, 0 unknown outputs
     - 0, 0
     - RTL and synthesised netlist in Icarus
   * - Logic timing and routing
     - OpenROAD flow, 100 ns virtual clock, 5 % derate
     - slack 0 ns or more, 0 violations
     - 40.30 ns slow, 40.12 ns fast, 0 violations
     - routed logic, extracted parasitics

Every row of this table is met but the trimmed offset over temperature. The
rows without a project mark are the specification's. The drawn blocks'
extracted devices and the common-mode sense's segments draw their own
mismatch, so the eight CI samples are other parts than before, and two of
their 16 values are over 0.5, as 20 of the 180 values of the record of 30
samples at each corner (section 7) are. With the unit-array DAC in place of
the new one the same seeds still read 0.56, so the new DAC is not the cause.
Both are listed in signoff/pending.

6 Law
=====

The reading follows K times the mean square of the input, with a small
quartic departure toward 200 mV peak. The plot shows the trimmed part's
reading against 20 V/V^2 times the mean square, with its zero-input reading
left in, from the Verilog-A model fitted at each corner (lines) and from the
transistors with the extracted core (points). It comes from the law-sweep
record, made by `make law-sweep` on commit e28a143. The model stays within
0.04 dB of the transistors at tt and fast and within 0.27 dB at slow, where
the DC-fitted compression overshoots toward 200 mV.

.. image:: plots/rmsdet_law.png

7 Error against amplitude and temperature
=========================================

The error after the 27 C trim stays within -0.36 to +0.45 dB at every corner,
amplitude and end of the temperature range (CI run of commit 67fa6c2,
extracted blocks), so the project rows error_40mv_flat,
error_89mv_flat and error_200mv_flat, which hold the error rows' figures to
+/-0.5 dB, are met. It is positive at -40 C and negative at 85 C, because
the squarer's output resistance 1/(2 gm), about 2 kOhm at tt against the
9.7 kOhm of R1 at tap 8, rises with temperature as the mobility falls, while
the overdrive is held within 154 to 176 mV. The overdrive falls by 2 to 3 %
over the range, which offsets part of it. The 40 mV reading carries the
trim's residual of up to half an offset step, 1 mV at vout, and is the
closest to the limits, +0.45 dB at slow and -40 C. Between the ends the error
moves monotonically. At 0 C it lies within +0.06 to +0.27 dB and at 55 C
within -0.17 to -0.03 dB at the three corners and amplitudes (error bench,
`signoff sim signoff/rmsdet.toml error --corner tt,slow,fast --at temp=0,55`
on commit 1b5de12, whose circuit is that of c97ea39 before the DAC and the
common-mode sense were drawn, extracted core and op-amp).

.. image:: plots/rmsdet_error.png

Over 30 mismatch samples at each corner, trimmed at 27 C and read at -40 and
85 C, the error stays within -1.62 to +1.26 dB, and 20 of the 180 offset
ratios exceed 0.5, up to 1.075 at fast and -40 C (`make mismatch-temperature`
on commit ea04dfd, whose circuit is that of c97ea39, extracted core and
op-amp, recorded in the mismatch-over-temperature record). The squarer's
offset now holds over temperature, and the drift left is the op-amp's own
input offset, about 0.2 mV over the range in the worst sample, 5.8 mV at
vout through the noise gain (doc/failures/opamp-offset-drift.md). The eight
samples at tt of CI read 0.642 at most (CI run of commit 67fa6c2), where the
same seeds gave 0.440 before the DAC and the common-mode sense were drawn
(CI run of c97ea39), because their extracted devices change every sample's
draw.

8 Wake
======

The op-amp leaves its hold 0.81, 0.84 and 0.91 us after en at tt, slow and
fast, by which time a main piece and a sub-unit of the offset DAC are within
2 % of their final current at offset code 0, 0.25 us or more earlier
(startup deck, CI run of commit 67fa6c2, extracted blocks). With ss devices
and bcs passives at 1.08 V and -40 C the margin is 0.13 us. At offset code
263 every piece is off and loads the DAC gate in triode, and there the
sub-DAC settles 0.05 us after the hold at that point, with 0.009 to 0.18 us
of margin at the other corners (scratch runs, listed in signoff/pending as
dac_small_code_wake), an error of a few % of 15 units that is gone within
0.1 us. The hold timer runs on a copy of the op-amp's
bias, so the hold lengthens at hot corners as the follower slows, and it ends
21 to 29 % of its length after the follower is within 2 mV of vzero at the
corners and at -40 and 85 C, against a timer mismatch of 5.4 % at 3 sigma
(doc/failures/wake-hand-over.md). The reading then rises from zero with the
averaging time constant, with no overshoot: its peak after the hand-over is
0.03 to 0.11 dB above its final value, ripple included, in every part of the
settle and wake benches.

Every node of the op-amp is held at a rail in power-down, so a wake after a
short sleep is the same as one after a long power-down. The table below gives
the wake of the nominal part, of the same part after a sleep of only 150 ns,
and of a part whose hold timer is 3 sigma short, at 100 mV peak at each
corner's temperature (settle bench) and at 40 mV peak at the ends of the
temperature range (wake bench), from the same CI run.

====================  ===========  ============  ===========
Corner, temp, peak    Nominal      150 ns sleep  Timer short
====================  ===========  ============  ===========
tt, 27 C, 100 mV      2.33 us      2.33 us       2.32 us
slow, -40 C, 100 mV   2.47 us      2.47 us       2.42 us
fast, 85 C, 100 mV    2.38 us      2.38 us       2.34 us
tt, -40 C, 40 mV      2.12 us      2.12 us       2.08 us
tt, 85 C, 40 mV       2.49 us      2.49 us       2.44 us
slow, -40 C, 40 mV    2.46 us      2.47 us       2.42 us
slow, 85 C, 40 mV     2.73 us      2.73 us       2.73 us
fast, -40 C, 40 mV    1.82 us      1.82 us       1.78 us
fast, 85 C, 40 mV     2.32 us      2.32 us       2.28 us
====================  ===========  ============  ===========


The settle times are found on the waveform with its ripple, so a trough of
the 20 MHz ripple near the band's edge can move a figure by one ripple
period, 0.05 us, between runs that differ only in their time step.

The op-amp stores no offset or other charge that the reading relies on, so
the enabled time has no upper limit. The plot shows the nominal part at the
slow corner, from the settle and wake benches of the same CI run. The spikes before 1 us fall inside the
hold, while the follower slews and as its inputs change over.

.. image:: plots/rmsdet_wake_slow.png

9 Frequency response
====================

The squarer and the averaging network have no pole near the input band, so
the reading at 100 MHz matches the reading at 10 MHz within 0.007 dB at every
corner (section 5). Both runs start pre-charged and use the same window, from
2.2 to 2.7 us, with 40 and 32 points a period.

10 Noise
========

The output noise of vout - vzero from 1 Hz to 10 MHz is 0.696 mV rms at tt,
0.626 mV at slow and 0.734 mV at fast, against 1 mV, a quarter of the
20 mV-peak reading. The figure comes from .noise of the whole detector at its
operating point, with zero input, nominal codes and the rated load (noise
bench, CI run of commit 67fa6c2, extracted blocks). The detector is not clocked, so .noise
covers it. The rppd resistors make their thermal noise in .noise, which a
test of one resistor against 4kTR shows.

The contributions at tt are listed below, each the rms over the band, from
the same noise run. The op-amp's input pair is found in its extraction as the
devices whose gates are on its inputs.

==========================================  ============
Source                                      uV rms
==========================================  ============
Squarer core                                341
Op-amp, mirror, sinks and output stage      322
Op-amp input pair                           299
Common-mode sense, 50 kOhm                  271
Ladders R1, taps and R2                     239
Ripple section                              154
Other network parts                         111
Bias                                        74
Dividers                                    51
Offset DAC                                  3
Flicker, all sources                        465
White, all sources                          518
==========================================  ============

11 Power
========

The detector draws 0.287 mW at tt from 1.20 V with zero input and offset code
256 (CI run of commit 67fa6c2, extracted blocks), of which the op-amp's output
stage takes 45 uA, the offset DAC's reference diode 17.5 uA, and the
sub-DAC's feed and diode 2.2 uA. The DAC's units add 35 nA for each of the
|2 ofs - 511| that are on, at most 18 uA at codes 0 and 511. In power-down the
detector draws 0.017 uA at tt and 0.68 uA at fast, 85 C and 1.32 V.

12 Drawn blocks
===============

The core (both pairs, the tails, the mirror diode, the header and the clamp)
is drawn from the kit's PCells by layout/rmsdet_core.py. The pair fingers form
one common-centroid array and the tails with the mirror diode a second, with
dummies at the array ends and a substrate ring. It covers 1863 um2, has no DRC
error, and matches its schematic in LVS (`signoff run signoff/rmsdet_core.toml`,
CI run of commit e39c68b). The project's kit-rule script finds every N+ area
outside a well within 6.58 um of a substrate tie (LU.b allows 20 um), and no
wide-line spacing error.

.. image:: plots/rmsdet_core_layout.png

The op-amp is drawn by layout/rmsdet_opamp.py in rows of the kit's PCells.
The twenty 20u/1u input units alternate between the two sides in one
common-centroid row inside their own n-well, which is tied to the tail, with
a dummy at each end. The sink units, the mirror units and the output sink
form matched rows with dummies, and the two Miller capacitors and the hold
capacitor are stacked over the rows. Every port and the internal nets that
the benches probe carry a label. The op-amp covers 16,660 um2, has no DRC
error, and matches its schematic in LVS (`signoff run
signoff/rmsdet_opamp.toml`, CI run of commit e39c68b). The kit-rule script
finds every N+ area outside a well within 9.80 um of a substrate tie, and no
wide-line spacing error.

.. image:: plots/rmsdet_opamp_layout.png

The offset DAC is drawn by layout/rmsdet_dac.py. Its 31 bit pieces, the two
feed pieces of the sub-DAC and the five reference diode fingers form one
array of five rows of 3.6u/12u pieces. Bits 5 to 8 are spread
point-symmetric about bit 4 at the centre, so a linear gradient moves no
bit's current, the diode fingers sit in the centre column, and every row
ends in a dummy piece. The sub-DAC's 32 diode fingers and 15 units stand in
one row mirrored about bit 0, with a dummy at each end, and each bit's
switch pair sits beside its riser. The extracted DAC is 119 devices, 12 of
them shorted dummies. It covers 6,107 um2, has no DRC error, and matches its
schematic in LVS (`signoff run signoff/rmsdet_dac.toml`, CI run of commit
67fa6c2). Its row on the block alone, the step at its own carry from word
255 to 256, is 0.92 to 1.22 LSB at the three corners, with one sigma of
0.31 LSB over 30 mismatch samples at tt. The kit-rule script finds every N+
area outside a well within 2.00 um of a substrate tie, and no wide-line
spacing error.

.. image:: plots/rmsdet_dac_layout.png

The common-mode sense is drawn by layout/rmsdet_cmsense.py. Each 50 kOhm
side is six 1u x 32.4u rppd segments in series, interleaved ABBAABBAABBA
with a shorted dummy at each end, so both sides share one centroid, and the
20 um MIM capacitor sits over them with its vss plate between. It covers
965 um2, has no DRC error, and matches its schematic in LVS (`signoff run
signoff/rmsdet_cmsense.toml`, CI run of commit 67fa6c2). With 200 mV peak
at 10 MHz through 100 Ohm a side, its extracted vcm stays within 0.006 mV
of the input's common mode at the three corners, without mismatch. It
holds no N+ area.

.. image:: plots/rmsdet_cmsense_layout.png

The detector's rows simulate the four drawn blocks from their capacitance
extraction.

13 Model
========

The Verilog-A model (model/rmsdet.va, compiled by OpenVAF) has the pins of
the macro and reads like its equations. With vd = V(inp, inn), gain code g
and offset code o, the reading target is

::

    K(g) (vd^2 (1 + compression vd^2) + 2 pair_offset vd) + zero + offset_step (o - offset_ref)
    K(g) = k gain_ratio^(g - gain_ref)

and it passes through the averaging pole tau and the amplifier pole tau2.
vzero is vzero_ratio times the supply, and en low pulls both outputs to vss.
The model bench fits every parameter to the transistors at its corner, after
the 27 C trim, and compares the two on a 100 mV-peak tone at 10 MHz. The
model has no temperature or supply dependence of its own and does not model
the wake from power-down.

The parameters fitted at each corner in the CI run of commit 67fa6c2 are
listed below. The slow corner is fitted at -40 C and fast at 85 C. The
model's k is K at the trimmed code, with gain_ref and offset_ref the trimmed
codes.

====================================  ========  ========  ========
Parameter                             tt        slow      fast
====================================  ========  ========  ========
Trimmed codes, gain / offset          8 / 257   7 / 257   10 / 257
K at gain code 8, 27 C trim (V/V^2)   19.76     20.60     18.95
K at the trimmed code (V/V^2)         19.62     20.71     18.65
gain_ratio                            1.0303    1.0302    1.0305
zero (mV)                             +0.60     +1.18     -0.18
offset_step (mV a code)               2.118     2.259     1.954
compression (1/V^2)                   0.71      1.14      0.33
pair_offset (mV)                      0.00      0.00      0.00
tau (us)                              0.682     0.724     0.683
tau2 (us)                             0.026     0.025     0.032
vzero_ratio                           0.2489    0.2487    0.2491
Model against transistors (dB)        +0.008    +0.007    +0.007
====================================  ========  ========  ========

A planted circuit fault with both R2 resistors drawn twice as wide moves the
27 C trim's K at gain code 8 outside 16 to 25 V/V^2, so the project row
model_k catches it in CI.

14 Crossings of the ranges
==========================

signoff/rmsdet_crossings.toml runs the detector at three corners where the
ranges of process, passives, supply and temperature cross: fast_hot_low (ff,
bcs passives, 1.08 V, 85 C, vcm 0.75 V), ss_bcs (ss, bcs passives, 1.08 V,
-40 C, vcm 0.65 V) and ff_wcs (ff, wcs passives, 1.32 V, -40 C, vcm 0.75 V).
The overdrive, its drift from 27 C, steering, trim range and correction drift
are read at -40 and 85 C, each at its corner's process, passives and supply.
The table below gives the CI run of commit 67fa6c2, with the four drawn
blocks extracted. Every row is met.

==============================  ==========  ====================  ====================  ====================
Row                             Limit       fast_hot_low          ss_bcs                ff_wcs
==============================  ==========  ====================  ====================  ====================
Error at 100 mV peak (dB)       +/-2        -0.34                 +0.24                 +0.24
Gain code at 27 C               2 to 13     9                     10                    7
Overdrive, -40 / 85 C (mV)      150 to 200  168.8, 160.9          172.6, 164.6          161.5, 157.0
Overdrive drift, -40 / 85 C     +/-4 %      +2.61, -2.16          +2.19, -2.54          +1.68, -1.17
Steering, -40 / 85 C (mV)       200 min     238.7, 227.6          244.0, 232.7          228.4, 222.0
Trim range, -40 / 85 C (mV)     16 min      20.98, 20.93          21.26, 21.60          20.21, 19.93
Correction drift, -40 / 85 C    +/-2 %      +0.35, -0.05          +0.34, +1.83          +0.31, -1.15
Loop phase margin (deg)         60 min      137                   93                    107
Start-up (us)                   1 max       0.61                  0.47                  0.53
DAC bit before hold (us)        0 min       0.24                  0.13                  0.39
Part 3 mV off, 200 mV (dB)      +/-1        -0.32                 +0.34                 +0.30
Part 3 mV off the other way     +/-1        -0.34                 +0.26                 +0.26
==============================  ==========  ====================  ====================  ====================

The trim range is the smaller of the two ways from code 256, referred to the
unloaded squarer output at gain code 8. The correction drift is that of the
offset DAC's correction at the squarer output against its value at 27 C. The
two offset parts widen or narrow one replica finger by 0.75 um, about 3 mV at
the squarer either way, and are trimmed at 27 C.

The crossings record (doc/records/crossings.rst, `make crossings` on commit
ea04dfd, whose circuit is that of c97ea39) runs each block's bench, on the
schematic, at eleven
crossings and judges the overdrive at 21 points, seven sets of process,
passives and supply at -40, 27 and 85 C. The overdrive lies within 154.3 to
175.8 mV and within -2.45 to +2.61 % of its set's 27 C value, and every block
meets every limit at every crossing. The tails keep 12.4 mV of headroom with
ss devices and bcs passives at -40 C, their least.
