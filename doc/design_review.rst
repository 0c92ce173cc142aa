=====================
rmsdet design review
=====================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it.
A second review of the plan and the specification added cases R1 to R4, and a
review of the first circuit added W1 to W4. The table below gives each finding
with its failing case, its severity, the fix taken and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Fast corner, en low, inputs held at 0.75 V: the pairs act as source
       followers into the ladders, 3.7 to 4.1 uA against 1 uA.
     - serious
     - One PMOS header on the shared drains of both pairs (rmsdet_core); tails
       and every divider switched off by en.
     - powerdown bench, inputs at the corner's vcm through 100 Ohm, rated load,
       every corner.
   * - DR2
     - A 2 mV untrimmed offset corrected by a pure Vgs-over-rppd current drifts
       by -2.6 to -3.1 dB at 40 mV peak over temperature.
     - serious
     - The DAC is fed from a mix of the reference and a PTAT current
       (rmsdet_bias), weighted for the DAC current times rppd to follow the
       squarer's 1/(2 gm) (see R2).
     - startup deck prints the DAC current and its product with an rppd at the
       corner's temperature; the trimmed mismatch run over temperature is
       pending.
   * - DR3
     - A 3 nA DAC unit in weak inversion gives 1.3 LSB one sigma at the MSB
       transition against a residual limit of 1.28 LSB.
     - serious
     - The DAC enters each leg 30 kOhm from its far end, so the unit is 29 nA;
       the 0.3u/16u unit sits near gm/I = 10 for 1.05 % one sigma, 0.24 LSB at
       the MSB transition.
     - mismatch bench prints the DAC steps either side of the chosen code.
   * - DR4
     - Wake from charged averaging capacitors and a 5 MHz op-amp pole takes
       3.8 to 4.5 us before slewing.
     - moderate
     - Both averaging capacitors are discharged in power-down (rmsdet_lpf);
       tau = 0.6 us; op-amp gain-bandwidth 10 MHz or more at slow.
     - settle bench from a real power-down with the tone applied, every corner.
   * - DR5
     - The squarer's 1/(2 gm), 2 kOhm, in series with R1 and an effective Vov
       of 163 mV put the code 8 gain 0.39 dB low.
     - moderate
     - R1 is sized with 1/(2 gm) and the simulated pair; the trim refuses a
       gain code at either end of its range.
     - trim tests; the trim benches print the chosen gain code.
   * - DR6
     - A single-polarity gain trim picks up the signal pair's offset,
       1 + 20 Vos, 4.9 % at 2.5 mV.
     - moderate
     - The trim averages the +100 and -100 mV slopes.
     - trim known-answer tests with a pair offset; the mismatch bench prints
       the trimmed 100 mV-peak error of each sample.
   * - DR7
     - An offset code computed from a nominal DAC step is about 7 codes off.
     - moderate
     - Two zero-input readings measure the step, then five codes are searched.
     - trim known-answer tests with a step 10 % off nominal.
   * - DR8
     - The logic has no clock, so the flow reports no slack.
     - moderate
     - The flow's SDC will set a virtual clock with port delays, and the flow
       script fails on no path.
     - flow bench, not built yet (pending).
   * - R1
     - The reference leg's current flows through the vzero source, so the pin
       moves with the squarer's common mode after trim (3.6 mV at -40 C with an
       11 kOhm source).
     - serious
     - Two equal dividers: one carries the leg current and is counted in R2,
       the other drives vzero with no load (rmsdet_lpf).
     - error bench at -40 and 85 C after the 27 C trim; the project row
       error_40mv_vcm trims at the corner's vcm and reads at 0.65 and 0.75 V.
   * - R2
     - A DAC current flat against rppd does not follow the gain
       R2/(R1 + 1/(2 gm)), so 3.7 mV of a 3-sigma offset returns at 85 C.
     - serious
     - The DAC current is weighted for I (R1 + 1/(2 gm)) flat, which needs
       I rppd to fall about 4 % from 27 to 85 C and rise as much at -40 C.
     - startup deck prints I rppd at each corner's temperature; the trimmed
       mismatch run over temperature is pending.
   * - R3
     - A trimmed-offset ratio taken as the 20 mV-peak reading over the offset
       passes offsets of either sign up to the whole small reading.
     - moderate
     - The figure is abs(zero reading) / (20 mV-peak reading - zero reading).
     - measurement tests with offsets of both signs; mismatch bench.
   * - R4
     - The settle bench at nominal codes cannot see the DAC current settle, and
       a late PTAT start leaves a trimmed part short of correction.
     - moderate
     - The PTAT loop has its own start-up, and the startup figure is the later
       of the reference and DAC currents.
     - startup deck; the settle bench also wakes two parts with a deliberate
       squarer offset of either sign at their trimmed codes.
   * - W1
     - ss, wcs passives, 1.08 V, 85 C, 40 mV peak, trimmed codes: the reading
       is within 0.5 dB of final 5.9 us after en. vout sits at vss while the
       op-amp bias comes up, C2n charges to about 0.27 V, and vout returns
       with a 1.0 to 1.1 us time constant.
     - serious
     - While the op-amp wakes, its inputs leave the tap buses and it follows
       vzero, so C2n charges to its zero-reading state through the network.
       The hold comes from the op-amp's own bias. C2p returns to vss, C2 is
       1.5 pF, the Miller capacitor 1.8 pF, and the DAC diode carries 30 uA
       (doc/failures/wake-railed-output.md). The diode and the hold were
       changed again for H2 (section 3).
     - project rows wake_40mv and wake_200mv, three parts each, every corner
       at -40 and 85 C; the locked row wake_settling.
   * - W2
     - The startup deck watched the 7.5 uA DAC feed, settled 0.2 us after en,
       while the DAC gate and the op-amp bias took 0.5 to 1.5 us.
     - moderate
     - The startup figure is the latest of the reference, the op-amp tail and
       the DAC's MSB current, each within 2 % of final.
     - startup deck, from en and from a supply ramp, every corner.
   * - W3
     - tt, a 3-sigma shift on one folded-cascode sink: the trimmed zero
       reading moves by up to 3 mV over temperature, against about 2 mV.
     - moderate
     - Partly fixed. Each sink is two series rows of six 2u/3u units and the
       mirror is 20u/1u, both written as their drawn units, so that each unit
       draws its own width and length mismatch. The samples over half the
       20 mV-peak reading fell from 58 to 25 of 180 and the worst ratio from
       1.42 to 0.97 (records of 56f8042 and 04096c3); the rest stays open in
       signoff/pending (doc/failures/opamp-offset-drift.md).
     - make mismatch-temperature (30 samples, three corners, -40 and 85 C);
       the project rows mismatch_temp_error and mismatch_temp_offset (8
       samples in CI).
   * - W4
     - Two tones started at 45 degrees each, so the operating point saw twice
       the true mean square, and the 100 MHz run was read 2.0 us after a
       start at the 10 MHz state.
     - moderate
     - Every tone run starts at the common phase where the tones sum to their
       rms value (30 degrees for two equal tones), and every tone run is read
       from 4.2 us, seven of the slowest averaging time constants.
     - twotone and hf benches; start-phase tests in tests/test_tones.py.
   * - DS1
     - Datasheet section 1 gave R2 C2, 0.45 us, as the averaging time
       constant, which the op-amp's loop gain lengthens, and section 13 did
       not say its k row is the 27 C trim's.
     - minor
     - Corrected, with the README.
     - none

2 Review of the wake change
===========================

The wake fix adds a hold interval, moves C2p and resizes the DAC feed, so it
was reviewed in its first form by working cases through it in scratch
simulations of the whole detector. The table below gives the findings and
what became of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - First form, C2n's plate switched from vzero to vout at release. At ff,
       wcs passives, 85 C, 1.08 V and vcm 0.75 V the plate changed over
       between 0.33 and 0.46 V, C2n lost 50 mV through R1, and a 20 mV-peak
       wake took 5.7 us.
     - serious
     - The plate stays on vout. During the hold the op-amp follows vzero, and
       at release only its inputs change over, at nearly equal potentials.
       The 20 mV-peak wake at that point then took 2.5 us in a scratch run.
     - settle bench at the corners; the crossing itself is not a corner and
       is recorded by make crossings.
   * - V2
     - The follower loop used during the hold has 33 to 52 deg of phase
       margin in its first form, and 31 to 49 deg as built.
     - moderate
     - Open. Switching in 5.4 pF more Miller capacitance (63 deg) or feeding
       back a third of vout through a divider to vzero (75 to 79 deg) each
       slowed the wake past 3 us at slow and hot.
     - stability bench, hold_phase_margin_deg; the project row
       amplifier_stability_hold stands in signoff/pending.
   * - V3
     - Start-up at ff, wcs passives, 85 C, 1.32 V: the DAC bit current
       settles 1.004 us after en, against 1 us.
     - minor
     - Fixed with H2 (section 3). The point now starts in 0.84 us, set by
       the op-amp tail current, which steps by more than 2 % when hold falls
       (`signoff sim signoff/rmsdet_crossings.toml startup --corner ff_wcs
       --at temp=85` on a scratch copy with the circuit of commit 02c3edc).
     - startup deck at the corners of signoff/rmsdet.toml and
       signoff/rmsdet_crossings.toml.
   * - V4
     - The power-down operating point of one 200 mV-peak wake at slow failed
       to converge with the schematic core, and the bench's guard missed the
       gmin-to-source-stepping fallback.
     - minor
     - A failed operating point is retried once with gmin at 1e-11, and the
       first log is kept beside the retry. The guard now matches the
       fallback's own messages.
     - settle bench at slow.

3 Review of the tail bias and the DAC timing
============================================

The squarer tails were moved from the reference to an overdrive generator in
rmsdet_bias, which changes the plan's bias tree. A reviewer given the
specification and the change worked cases through it in scratch simulations
of the whole detector before the DAC changes went in. Case H2 comes from the
review of the landed wake, op-amp and DAC changes. The table below gives each
finding and what became of it. Figures of the built design name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The core tail current rang at start-up in the review's tree, where the
       generator had taken gate area off pbias.
     - serious
     - Not reproduced on the built design. The core tail current is within
       2 % of final 0.31 to 0.35 us after en at tt, slow, fast and the three
       crossing corners, with no later excursion (startup deck, ref_us, CI
       run of commit bfe2cba). No change was made for it.
     - startup deck, reference_startup and the project row startup of
       signoff/rmsdet_crossings.toml.
   * - F2
     - The tail rises 20.6 % from 1.08 to 1.32 V at ss, bcs passives and
       -40 C, and K falls 0.35 dB with it. The tail keeps 15.8 mV of
       headroom there.
     - moderate
     - Open and within limits. The function and error rows at 1.08 and
       1.32 V are met.
     - function row at the corners and crossings; tail_sig_mv in the
       crossings record.
   * - F3
     - K at tap 0 falls 0.59 dB from 27 to 85 C at ff, bcs passives.
     - moderate
     - Within the +/-2 dB of the error rows. The crossings record gives
       k_drift_db of -0.58 to +0.55 dB.
     - k_drift_db in make crossings; error rows at -40 and 85 C.
   * - F4
     - The overdrive is 147.7 mV at ff, wcs passives, 27 C, against 150 mV.
     - moderate
     - Fixed. XRX grows from 22.4u to 23u, and the point gives 151.2 mV. Two
       points with ff devices at -40 C stay below 150 mV
       (doc/failures/tail-vov-spread.md).
     - project row vov of signoff/rmsdet_crossings.toml, pending with the
       two misses.
   * - F5
     - At start-up the tail peaks near 220 uA while the generator charges.
     - minor
     - Left. It lasts under 0.1 us, and its kick on the DAC gate is part of
       H2.
     - startup deck.
   * - H2
     - Slow, 85 C and fast: when hold falls, the DAC gate is still 16 to
       26 mV from its final value, and part of a trimmed part's correction
       arrives 0.7 to 0.9 us later. The startup deck on a clone of main at
       2172b0a gives the DAC bit within 2 % 0.33 to 0.34 us after hold
       falls at tt, slow and fast.
     - moderate
     - Fixed. The DAC diode has the W/L of 512 units at a quarter of their
       length (154 um2 against 4915 um2) and runs at 17.5 uA instead of 30 uA,
       so the gate settles about twice as fast. The hold timer's first
       inverter has a weak pull-up, so its threshold follows the NMOS
       threshold, and its source is 0.83 uA, which narrows the spread of the
       hold and places it after the DAC bit. The bit now settles 0.38 to
       0.42 us before hold falls at tt, slow and fast, and 0.07 to 0.18 us
       before it at the three crossing corners (startup deck, CI run of
       commit bfe2cba; doc/failures/dac-bit-after-hold.md).
     - project row dac_bit_before_hold in signoff/rmsdet.toml and
       signoff/rmsdet_crossings.toml.

One point outside the corners is still open. At ss devices, bcs passives,
1.08 V and 85 C, the DAC bit settles 0.03 us after hold falls. With the DAC
at 20 uA the MSB at code 0 was seen to lose 2.5 % of its current for about
0.1 us at the hand-over, because vout moves its leg by 50 mV where its source
has about 0.2 V of Vds. With the hand-over change of section 4 the bit
settles 0.07 us before hold falls there (startup deck,
`signoff sim signoff/rmsdet_crossings.toml startup --corner ss_bcs --at
temp=85 --at vdd=1.08`, extracted core and op-amp, commit 2a5c097), and the
point has left signoff/pending.

4 Review of the op-amp hand-over change
=======================================

The fix for H1 switches compensation in the op-amp while hold is high, holds
every op-amp node at a rail in power-down, moves the hold timer's threshold
and draws the input pair as units, which changes the op-amp of the plan. A
reviewer given the specification and the change worked cases through it in
scratch simulations of the whole detector, with the op-amp as schematic and
its extra output sink still switched by hold. The table below gives H1, from
the review of the landed wake, and the review's findings J1 to J4. Figures of
the built design name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - 100 mV peak, codes 8 and 256: hold falls 7 to 40 ns after the
       hold-mode follower last leaves 10 mV, and the follower swings by up
       to 28 mV in the 40 ns before. The tail floats in power-down, so the
       hand-over depends on how long the part slept, and with the timer 3
       sigma short a 40 mV wake at slow and 85 C after a 150 ns sleep took
       3.35 us. Two netlist comments were contradicted.
     - moderate
     - Fixed. 1.8 pF joins the Miller capacitor while hold is high, and the
       output stage runs at 45 uA, so the hold loop has 78.8, 84.3 and
       64.6 deg at tt, slow and fast (stability bench, extracted core and
       op-amp, commit 2a5c097). The hold timer's threshold no longer follows
       the NMOS threshold, so the hold grows with temperature as the
       follower's settling does, and it falls 21 to 29 % of its length after
       the follower is within 2 mV at the corners and -40 and 85 C, against a
       3-sigma timer mismatch of 5.4 %. Tail, fold nodes and the nodes
       between the sink rows are held at vss in power-down. The comments in
       rmsdet_lpf are corrected (doc/failures/wake-hand-over.md).
     - amplifier_stability_hold; the settle bench's parts short_sleep (a
       150 ns sleep before en) and timer_short (timer source 5.4 % wider) in
       wake_settling and wake_40mv.
   * - J1
     - Switching the 25 uA output sink off as hold falls kicks vout 44 to
       46 mV up within 20 ns, while the inputs change over. At 40 mV peak
       the reading then starts 2 to 3 dB above its final value, and at
       20 mV peak 6.8 times it, at tt, slow, fast and ff, bcs passives,
       1.08 V, 85 C. A gate ramp of 100 ns only moves the kick later.
     - moderate
     - Fixed. The sink stays on in both modes. The reading now starts within
       4 mV of zero and rises to its final value at tt, slow and fast (settle
       bench's nominal 40 mV deck). This costs 25 uA, and active power at tt
       is 0.301 mW, above the 0.275 mW that the op-amp's wake change was allowed.
     - settle bench, which prints the peak of each wake's reading over its
       final value; active_power_budget in signoff/pending.
   * - J2
     - At ff devices, bcs passives, 1.08 V and 85 C the hold fell 11.5 % of
       its length after the follower settled, 7.6 % with the timer 3 sigma
       short, because the threshold is a fixed fraction of the supply while
       the follower slows at low supply.
     - minor
     - Eased, not removed. XCR grew from 1.40 to 1.55 pF, and the point now
       gives 17 % (long-hold runs of doc/failures/wake-hand-over.md). The
       threshold still follows the supply. At ss devices, bcs passives,
       1.08 V and 85 C, which is not a corner, the spare is 9 %.
     - no row; the crossings configuration has no wake bench.
   * - J3
     - reference_startup at fast measured the op-amp tail's 2.1 % dip as
       hold falls, 0.774 us, not its start-up.
     - minor
     - Fixed. The startup deck reads the op-amp's bias feed from
       rmsdet_bias, which the drawn op-amp's renumbered devices also asked
       for. The row gives 0.34 us at tt, slow and fast (startup deck,
       extracted core and op-amp, commit 2a5c097).
     - reference_startup.
   * - J4
     - Comments and lists out of date: vout's path after en in rmsdet_lpf,
       the hold-loop margin in the op-amp header, the failure note cited but
       not in the tree, and pending rows for a met row and old block-bench
       margins.
     - minor
     - Fixed in the netlists, doc/failures/wake-hand-over.md and
       signoff/pending.
     - none.

5 Review of the plan's next steps
=================================

A reviewer given the specification, the plan's sections 10 to 12 and the
landed detector of commit 163e525 worked cases through them in scratch
simulations of the whole detector. Its findings K1 to K5 fall on the sign-off
budget, the gear-shift wake, the drawn DAC and the DAC's headroom at 1.08 V.
The table below gives each with what became of it. K2 and K3 are answered by
the cheaper benches, whose costs are in the sign-off budget record
(doc/records/bench_cost.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Fast, codes 8 and 256, a real power-down with the tone applied and C2
       at a quarter of its value from en on: hold falls 0.90 us after en,
       and the reading enters the 0.5 dB band only at 1.69 us (40 mV peak)
       and 1.74 us (100 mV peak).
     - serious
     - Not built yet. The gear-shift wake is the next mode of the plan's
       section 12.5, with a target of 2 us and an aim of 1.5 us.
     - gear_shift_wake in signoff/pending, until the mode's wake rows exist.
   * - K2
     - The extraction gives one device a finger. With the DAC's 511 units
       as separate devices a 1.5 us tone run at tt grew from 16.4 to 36.1 s,
       and the detector benches, then about 106 of the 116 CPU-minutes
       budgeted, would have taken about 230.
     - serious
     - Fixed. The benches were made cheaper first: the operating points of
       one temperature share one ngspice process, tone runs are bounded at
       2.5 ns and read from 2.2 to 2.7 us, and the wake benches run only the
       wakes that their rows read (.ci/run 82.3 CPU-minutes against 285, CI
       runs of commits e39c68b and 163e525). The DAC is then drawn with
       pieces of 16 units and a sub-DAC for bits 0 to 3
       (doc/failures/dac-pieces.md). Extracted, it is 119 devices (107 and
       12 dummies) where its schematic has 34, and the function bench's
       tone deck at tt holds 410 MOS devices against 325. That deck (2.7 us
       at 2.5 ns) took 8.9 s against 7.6 s, the fastest of five runs each on
       one ngspice thread, with medians of 10.3 s for both on a shared
       machine (scratch runs of commit b28312c, the DAC's layout key taken
       out for the schematic).
     - the CPU time that .ci/run prints.
   * - K3
     - The budget allotted 116 of 120 CPU-minutes and none to the two modes:
       about 7 CPU-minutes for the gear-shift wakes and 10 for the long time
       constant's trim and tones.
     - moderate
     - Fixed. The budget of the plan's section 12.1 keeps a line of 10
       CPU-minutes for the modes. The benches now take 83.5 of the 100
       CPU-minutes of their own lines, and the whole of .ci/run 82.3 of 120,
       which leaves the modes' line and the drawn blocks' 5 free.
     - the CPU time that .ci/run prints.
   * - K4
     - ss devices, bcs passives, 1.08 V, -40 C, vcm 0.65 V, 200 mV peak,
       trimmed at 27 C: a part with +3.1 mV at the squarer trims to code 210
       and reads +1.42 dB, with 88 mV of headroom left to its bit sources.
     - moderate
     - Fixed. The logic turns only |2 ofs - 511| units on, all into the leg
       of the code's sign, so a leg carries only the current that its code
       needs. Sinks that cancelled the common current were tried first and
       cost trim range or supply current
       (doc/failures/dac-leg-compliance.md).
     - offset_neg_200mv and offset_pos_200mv in
       signoff/rmsdet_crossings.toml, two parts about 3 mV off either way at
       the three crossing corners.
   * - K5
     - Slow, 100 mV peak, codes 8 and 256, C2 at four times its value: hold
       falls at 0.83 us and the reading is within 0.5 dB 6.16 us after en.
     - minor
     - Not built yet. The long time constant is to wake through the gear
       shift too, so that both modes meet the 5 us wake row.
     - selectable_averaging in signoff/pending, until the mode's rows exist.

6 Review of the flat-overdrive bias
===================================

Before the overdrive generator was changed, a reviewer given the
specification and the change worked cases through a first cut of it in
scratch simulations of the bias block and the core, and of the whole
detector where a case needed it. That cut summed a Veb share, a PTAT share
and a reference share into the shift, with xbc1 and xbc2 at 4u/1u and no
resistor in series with xcm, and kept the old DAC mix. The table below
gives each case with what became of it in the design. Mismatch runs used the
kit's MOS mismatch sections with fixed seeds, without resistor or bipolar
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 48

   * - Id
     - Case and finding
     - Verdict
     - What became of it
   * - R1
     - Start-up from zero current at ss and ff, 1.08 V, -40 C, from en, from
       supply ramps of 1 us, 200 us and 2 ms, and from four forced initial
       states. Every run ends at the operating point, and no second stable
       state was found. The whole-detector start-up grew from 0.62 to
       0.86 us at worst.
     - holds
     - Kept. The OTA tail is now two xmn1 fingers, for the slew of the
       Veb loop at en, and the DAC mirror is short. reference_startup and
       dac_bit_before_hold are met at every corner and crossing.
   * - R2
     - en low for 150 ns and high again: the tail current is back within
       2 % in 0.21 to 0.82 us, like a cold start.
     - holds
     - Kept. The settle bench's short-sleep part covers the wake.
   * - R3
     - Supply steps between 1.08 and 1.32 V in 100 ns: peaks of +26 and
       -27 % in the tail current, back within 1 % in 0.44 us.
     - holds
     - Kept, no row judges it.
   * - R4
     - Planted 3-sigma threshold shifts on each new device: xbc2 against
       xbc1 moves the overdrive drift by up to 3 points, to +4.9 %. Every
       other device moves it by 0.8 points or less.
     - fails
     - Fixed. xbc1, xbc2 and the DAC's copy xcc are 8u/2u.
   * - R5
     - 80 seeded mismatch samples over the 21 points: the worst drift per
       sample averages 3.27 %, and 4 samples drift past 4 %.
     - fails
     - Fixed with R4. On the design, 30 seeded samples of the core bench
       drift by 3.1 % at most, with none past 4 % (scratch runs on the
       schematic).
   * - R6
     - Headroom of the new devices at 1.08 V: 83 mV above the saturation
       voltage at least, on xba2.
     - holds
     - Kept.
   * - R7
     - Loop gain of the Veb loop at the 21 points: phase margin 60 to 74
       degrees.
     - holds, no margin
     - Fixed. xrz, 97 kOhm of rppd in series with xcm, moves the
       right-half-plane zero. With the doubled OTA tail the small-step
       undershoot of ctat_r is at most 5.4 % (scratch runs).
   * - R8
     - Power-down current at ff, 85 C, 1.32 V: the new branches add 7 nA.
     - holds
     - Kept. power_down_current is met.
   * - R9
     - The pnpMPA sends 31 to 68 % of its emitter current to the substrate,
       dissipates under 0.3 uW, and its Veb spreads 8 mV over process at
       27 C. Its model has no self-heating network.
     - holds
     - Kept. A substrate tie beside xq1 is a matter for the bias block's
       layout, which is not drawn yet.
   * - R10
     - Noise of the shift and the tail current: the output noise moved from
       701.0 to 703.7 uV rms at tt.
     - holds
     - Kept. output_noise is met.
   * - R11
     - The DAC correction drifts -4.2 to +8.6 % with the old DAC mix.
     - fails
     - Fixed. The DAC current is now a Veb share and a PTAT share summed
       into one diode, less a copy of the replica current
       (doc/failures/dac-correction-drift.md). correction_drift is met.
   * - R12
     - Active power at tt: 0.2989 mW against 0.3007 mW.
     - holds
     - Kept. With the sign-magnitude DAC the detector draws less still.
   * - R13
     - The change's own scratch figures reproduce.
     - holds
     - Kept. The overdrive now also drains a copy of the replica current,
       which removes the bow of its drift over temperature and lets it tilt
       by about 2.5 % against the network's gain drift
       (doc/failures/tail-vov-spread.md).

7 Review of the drawn DAC
=========================

The DAC had to be redrawn with fewer devices than its 511 units, which
changes its circuit, so a reviewer given the specification and the first
cut worked cases through it in scratch simulations of the DAC on the bias
block and of the whole detector. That cut had one feed piece, a 0.3u/16u
NMOS pair, a 16-finger sub-diode, 0.3u/6u sub-units and a 3u reference
diode. The DNL figures below are in code LSB, two units of the DAC. The
table gives each finding with what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Verdict
     - What became of it
     - Covered by
   * - D1
     - Correction drift at ss_bcs and 85 C: +2.04 % against +1.87 % with
       the unit DAC and 2 %. The 3.6u/12u piece against a 3.6u/3u diode
       drifts 0.3 % lower at -40 C and 0.16 % higher at 85 C.
     - fails
     - Fixed. Five 3.6u/2u fingers, as proposed, gave +1.90 % but raised
       the unit by 7 %, and the trim's residual then put error_40mv_flat at
       0.50 dB at slow and -40 C (CI run of b28312c). The diode is five
       3.6u/1.875u fingers, the W/L of 32 pieces, and the correction stays
       within -1.10 to +1.81 % (`signoff sim signoff/rmsdet_crossings.toml
       front --corner ss_bcs,ff_wcs,fast_hot_low --at temp=-40,85`,
       scratch run of the final circuit).
     - correction_drift in signoff/rmsdet_crossings.toml.
   * - D2
     - Over 200 mismatch samples the step into bit 8 spreads with one sigma
       of 0.228 code LSB against 0.115 for the unit DAC, and every carry
       into bit 4 with 0.179 against 0.032. The 0.3u NMOS pair carries 85 %
       of the sub-DAC's ratio error. A part whose null falls on a carry can
       keep 1.9 mV at three sigma, against about 2 mV of trimmed offset.
     - risk
     - Fixed as the reviewer proposed. Two feed pieces, a 0.6u NMOS pair and
       32 sub-diode fingers; the extracted DAC's carry then spreads with
       0.31 unit (0.16 code LSB) over 30 samples.
     - dac_carry_spread in signoff/rmsdet_dac.toml, 0.33 unit or less.
   * - D3
     - At offset code 263 every piece is off and sits in triode, which loads
       the DAC gate. The sub-units settle 0.035 us after the hold at ss_bcs
       and 0.12 to 0.15 us after it at the end of a supply ramp. The row
       dac_bit_before_hold reads code 0 and cannot see it. The unit DAC was
       later still.
     - risk
     - Still open and listed. With the final circuit, extracted, the later
       of a main piece and a sub-unit comes 0.049 us after the hold at
       ss_bcs, and 0.009 to 0.18 us before it at the other five corners
       (scratch startup runs at code 263 on 3c87545, with the sub-unit probe
       at the sub-units' 4u length). The error is a few % of 15 units and
       gone within 0.1 us.
     - dac_small_code_wake in signoff/pending; the startup bench now reads
       a main piece and a sub-unit.
   * - D4
     - Re-wake after 100 to 300 ns of sleep, and power-down current.
     - fine
     - Kept. power_down_current at fast moves from 0.6815 to 0.682 uA.
     - power_down_current.
   * - D5
     - Compliance at 1.08 V and -40 C: the worst leg has 0.337 V of
       headroom, where a piece loses 0.36 % and a sub-unit 0.52 %.
     - fine
     - Kept.
     - offset_neg_200mv and offset_pos_200mv.
   * - D6
     - Leakage at ff and 85 C: 27.6 nA into the off leg, as with the unit
       DAC.
     - fine
     - Kept.
     - dac_carry at fast.
   * - D7
     - Noise: the DAC's share is 2 to 23 uV of the 0.70 mV output noise.
     - fine
     - Kept.
     - output_noise.
   * - D8
     - The trim's two-code search covers the sub-DAC's ratio error, and the
       sub-DAC has no second stable state.
     - fine
     - Kept.
     - function and error rows.
   * - D9
     - The netlist cited a failure note that did not exist, and its
       settling and DNL figures held only at code 0 and in unit LSB.
     - fails
     - Fixed. doc/failures/dac-pieces.md is written, and the netlist's
       comments give what the runs show.
     - none
   * - D10
     - The feed pieces and the sub-diode draw 1.1 uA more at tt.
     - fine
     - Kept. active_power_budget stays in signoff/pending.
     - active_power.
