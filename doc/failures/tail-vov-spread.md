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

Attempt 4 replaced the reference share by a share made from the Veb of a
pnpMPA over rppd, which falls with temperature and has a process spread of a
few mV, kept a small reference share and a PTAT share, and halved the
replica. Scratch runs of the core bench at the 21 points gave 161.0 to
179.6 mV, a ratio of 1.115, with every set within +1.2 to +3.0 % of its 27 C
value. The drift was bowed, high at both ends, and a tilt that would offset
the network's gain drift pushed the cold ends past 4 %.

Attempt 5 added xnk, which drains a copy of the replica current from the
shift. The replica current falls with the mobility and bends the shift the
other way, so the bow goes and the overdrive can be tilted. A tilt of about
3 % left the tails with no headroom with ss devices and bcs passives at
-40 C, where 11 of 40 seeded mismatch samples then drifted past 4 %. The
design tilts by 2 to 2.6 % and keeps 12 mV of tail headroom there.

| Attempt | Shift | Overdrive over 21 points (mV) | Ratio | Drift from 27 C |
|---|---|---|---|---|
| 4 | Veb, PTAT and reference shares | 161.0 to 179.6 | 1.115 | +1.2 to +3.0 % |
| 5, tilt 2.6 % | as 4, with the replica drained | 158.9 to 185.1 | 1.165 | -3.3 to +3.6 % |
| 5, design | as 4, with the replica drained, tilt 2 % | 154.3 to 175.8 | 1.139 | -2.5 to +2.6 % |

Attempts 4 and 5 were scratch runs of the core bench with the bias block
alone changed. The design's figures at the 21 points come from the
crossings record (doc/records/crossings.rst).

## 3 Fix

The overdrive generator of rmsdet_bias now sums a Veb share, a PTAT share
and a small reference share over rppd and drains a copy of the replica
current (attempt 5, design). The row vov of signoff/rmsdet_crossings.toml
and the new row vov_drift, the overdrive against its 27 C value, are met at
the three crossing corners, and the crossings record judges both at the 21
points. With the kit's MOS mismatch sections, 30 seeded samples of the core
bench drifted by 3.1 % at most (scratch runs on the schematic, mismatch of the bias, core and
common-mode sense; resistor and bipolar mismatch not included).
