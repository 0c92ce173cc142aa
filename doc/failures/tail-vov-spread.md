# Squarer overdrive below 150 mV with ff devices at -40 C

The specification holds the squarer pair's zero-input overdrive within 150 to
200 mV, a ratio of 1.33 from end to end. With ff devices at -40 C the pair runs
at 142.9 mV (bcs passives, 1.08 V) and 146.5 mV (wcs passives, 1.32 V) in the
core bench of `make crossings` (doc/records/crossings.rst).

## 1 Cause

The overdrive generator in rmsdet_bias sets the replica's gate a shift above a
weak-inversion diode (XMW). The shift is a reference share and a PTAT share
through the rppd XRX. The reference share times XRX is a Vgs of the reference,
since both resistors are rppd, and follows the process from ss
to ff. The diode sits below its threshold by n Ut times a log of its density,
which rises with temperature. The PTAT share can hold the overdrive flat over
temperature or cancel the process spread of the reference share, but not both.
At 27 C the process and passives alone spread the overdrive by a ratio of 1.22
to 1.31, depending on the mix, and the temperature adds the rest.

## 2 Attempts

Each attempt was judged by the core bench of tools/crossings.py at 21 points:
seven sets of process, passives and supply (ff/bcs/1.08 V, ff/wcs/1.32 V,
ff/wcs/1.20 V, tt/typ/1.20 V, ss/bcs/1.20 V, ss/bcs/1.08 V, ss/wcs/1.08 V),
each at -40, 27 and 85 C. These were scratch runs.

| Attempt | Mix | Overdrive over 21 points (mV) | Ratio |
|---|---|---|---|
| 1 | reference 1 finger (1.23 uA), PTAT 3 fingers (1.62 uA), XMW 100u/2u, XRX 22.4u | 137.8 to 195.1 | 1.416 |
| 2 | reference 1 to 2 fingers, PTAT 1 to 4 fingers, XMW 100u or 400u, XRX scaled to 200 mV of shift | best 1.368 (400u, 1:2) and 1.374 (100u, 1:2) | no mix at or under 1.333 |
| 2, flat over temperature | reference 2, PTAT 3 | 150.4 to 207.6 | 1.380 |
| 3 | attempt 1 with XRX at 23u | 141.2 to 199.9 | 1.416 |

The 1:2 mix of attempt 2 lowered the rise over temperature from 16 to 19 %
to 6 to 8 % at each process, but widened the 27 C spread from 1.22 to 1.31,
and with XRX at 29u it moved the DAC correction drift to about 5 % at the best
DAC mix of that run (doc/failures/dac-correction-drift.md). It was not taken.

Attempt 3 is the design. It lifts ff devices on wcs passives at 27 C from
147.7 to 151.2 mV and keeps the pair unsteered through 202.1 mV at every point
of the record, and it leaves the two cold ff points below 150 mV.

## 3 Still open

The row vov of signoff/rmsdet_crossings.toml stays in signoff/pending with the
figures above. A ratio of 1.33 needs an overdrive generator whose process
spread does not come from a Vgs, such as a shift made from a PTAT current
alone with a separate process correction, which changes the bias block and was
not tried here.
