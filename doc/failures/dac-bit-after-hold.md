# DAC bit current settled after the wake hold fell

The wake hold hands the output over to the difference amplifier about 0.4 us
after en. The offset DAC's gate, which recovers last from the start-up kick,
was still 16 to 26 mV from its final value at that moment (design review H2),
so part of a trimmed part's correction arrived after the hand-over with a time
constant of 0.7 to 0.9 us.

## 1 Cause

The reference diode XDD was 1024 units of 0.3u/16u (307.2u/16u, 4915 um2) at
30 uA. With the 511 bit units the gate held about 7400 um2 of gate area, and
the diode's gm at gm/I near 10 set its time constant. The wake hold was timed
from the op-amp tail alone (XCR, 0.86 pF), with no account of the DAC.

## 2 Runs

The startup deck prints the time at which one DAC bit current is within 2 % of
final and the time at which hold falls through half the supply, both from en
rising. Their difference is bit_margin_us, positive when the bit has settled
first. The deck of this fix was run on a clone of main at 2172b0a, before the
fix, with `signoff sim signoff/rmsdet.toml startup --corner tt,slow,fast -j 3`.

The table below gives the bit and hold times at each corner.

| Corner | Bit (us) | Hold (us) | bit_margin_us |
|---|---|---|---|
| tt | 0.770 | 0.432 | -0.337 |
| slow | 0.743 | 0.418 | -0.326 |
| fast | 0.841 | 0.507 | -0.334 |

## 3 Attempts

- Attempt 1, not taken: a diode of 640 units at 25 uA. The gate area fell by a
  fifth, but the gm fell with the current, and the bit settled later than in
  attempt 2. Its figures were not kept.
- Attempt 2, not taken alone: the diode drawn with the W/L of 512 units at a
  quarter of their length (38.4u/4u, 128 fingers, 154 um2) at 20 uA. The gate
  holds about 2600 um2, and the bit settles in 0.43 us at tt instead of
  0.77 us. Its mismatch is common to every bit and trims out, and the 4u to
  16u length ratio moves the mirror by under 0.3 % over corners and
  temperature. With the 0.86 pF hold timer the margin was still -0.07 us at
  tt and +0.01 us at fast.
- Attempt 3, not taken: attempt 2 with XCR grown to 32u/32u (1.53 pF). Hold
  then fell 0.67 us after en at tt, and the bit settled before it at every
  corner, by 0.04 us only at ss devices, bcs passives, 1.08 V and -40 C. At
  ff devices, wcs passives, 1.32 V and 85 C hold fell 1.20 us after en, and
  the op-amp tail current, which steps by more than 2 % at the hand-over, put
  the start-up time there at 1.20 us against 1 us. The hold spread by 2.6
  times over these points, because the timer current follows the op-amp bias
  and the inverter threshold follows the supply.
- Attempt 4, taken: attempt 2 with XCR at 1.53 pF, the timer source XMPR at
  1u/1.5u (0.83 uA) and the first inverter's PMOS XMH1P weak (0.5u/10u).
  The threshold then sits near the NMOS threshold, which is higher where the
  timer current is largest (ss, cold) and lower where it is smallest (ff,
  hot), and the hold spreads by 1.6 times instead of 2.6.

## 4 Fix

XDD is 38.4u/4u in 128 fingers and takes 17.5 uA from rmsdet_bias instead of
30 uA (doc/failures/dac-leg-compliance.md), so the DAC draws less than before. The upper three bit switches are
widened (4u, 2u and 1u) so that the MSB source keeps its Vds at ss, 1.08 V and
-40 C. The hold timer is that of attempt 4. The row dac_bit_before_hold
(bit_margin_us of at least 0 us) guards the order in signoff/rmsdet.toml and
signoff/rmsdet_crossings.toml. The figures after the fix are in
doc/design_review.rst (answer to H2), each with its run.

## 5 With the Veb share

When the DAC current was first taken from the Veb loop of the new overdrive
generator, the bit settled 0.013 us after the hold fell with ss devices, bcs
passives, 1.08 V and -40 C (`signoff sim signoff/rmsdet_crossings.toml
startup --corner ss_bcs`, scratch runs of the flat-overdrive branch). Two
causes added up. The Veb loop's Miller capacitor started from the full
supply across it and slewed on a 0.24 uA tail, and the DAC's summing diode
charged the gates of a long 55-finger mirror.

- In power-down xrc is cut and ctat_r is held at vdd with ctat_gate, so that
  xcm starts near its running charge.
- The loop's tail is two xmn1 fingers (0.46 uA). Three fingers gave 12 %
  undershoot in a small step and were not taken.
- xnd and xmo7 are 1u long instead of 2u. Doubling the summing current
  instead did not help (+0.003 us).

The margin is now 0.017 us at ss_bcs and 0.12 us or more at the other
corners (CI run of commit c97ea39).
