# DAC current lifted the vout-side leg out of the bit sources' compliance

With the DAC at 20 uA, the 200 mV-peak reading at the slow corner (ss, wcs
passives, 1.08 V, -40 C) read 1.19 dB high after the 27 C trim, against the
+/-1 dB of error_200mv_stretch (`signoff run signoff/rmsdet.toml` on commit
9879ecd). The 40 and 89 mV-peak readings at the same point were 0.45 and
0.49 dB high.

## 1 Cause

Every bit flows into one leg of the network or the other, so at the centre
code each leg takes half the DAC current. On the feedback leg that current
enters 30 kOhm from vout and lifts the injection node above vout. A 200 mV-peak
reading at slow puts vout near 0.8 V, and the node then sits so close to the
1.08 V supply that the bit sources on that leg leave saturation, the leg loses
current, and the lost correction reads as signal. The range that the DAC must
give at vout fixes the product of its current and the injection resistance,
so moving the injection point does not remove the lift. The 16 mV range at
the squarer therefore sets a least DAC current, and the compliance at 1.08 V a
greatest.

## 2 Runs

Each run below is `signoff sim signoff/rmsdet.toml error --corner slow` on a
scratch copy of commit 9879ecd changed as listed. The range is
`signoff sim signoff/rmsdet_crossings.toml front --corner ff_wcs,fast_hot_low`.

| DAC | Unit (nA) | error_200mv at slow, -40 C (dB) | Least range at the squarer (mV) |
|---|---|---|---|
| 10 uA (diode of 1024 units at 20 uA) | 19.5 | +0.56 | not run |
| 15 uA (commit cc58aeb, before the DAC changes) | 29 | +0.61 | 12.8 (DAC block bench, crossings record of c327938) |
| 17.5 uA (bias mix 39/41/21) | 34 | +0.72 | 17.4 |
| 20 uA (bias mix 45/47/24, commit 9879ecd) | 39 | +1.19 | 19.8 |
| 20 uA with 0.45u/16u units | 39 | +1.03 | not run |

Wider units lower the sources' saturation voltage, but they hold less than the
lift takes away, and their gate area delayed the DAC bit past the wake hold at
ss devices, bcs passives and -40 C (-0.03 us), so they were not taken.

## 3 Attempts

At 17.5 uA a part 3 sigma off still read 200 mV peak 1.42 dB high with ss
devices, bcs passives, 1.08 V and -40 C (design review K4). The offset parts
bench (benches/offset_parts.py) trims two parts about 3 mV off either way at
27 C and reads each at 200 mV peak, and the rows offset_neg_200mv and
offset_pos_200mv of signoff/rmsdet_crossings.toml hold them to 1 dB.

| Attempt | Change | +3 mV part at ss_bcs (dB) | Cost |
|---|---|---|---|
| 1 | NMOS sinks of half the DAC total at inj_p and inj_n | +0.69 | trim range 15.9 to 16.1 mV, below 16 |
| 2 | NMOS sinks of a quarter of the total, mirrored from 16 bit units | +0.62 | 6.8 uA more supply current, 0.309 mW at tt |
| 3 | sign-magnitude steering in the logic | +0.27 | none |

Attempts 1 and 2 were runs on a scratch branch that was not merged, with
`signoff sim signoff/rmsdet_crossings.toml offset_parts --corner ss_bcs` and
the front and power benches. The sinks return DAC current to vss that used
to flow into vout and the leg divider, which the op-amp's output stage and
the divider then draw from the supply, and their output conductance raised
the network's gain against the correction.

## 4 Fix

The logic turns |2 ofs - 511| units on, all into the leg of the code's
sign, and leaves the other units off (attempt 3). The difference between
the legs is the same as before at every code, so the trim and the model are
unchanged, but a leg carries only the current that the code needs, and the
supply current falls by the units that are off. The magnitude's top bit
moves at codes 127 to 128 and 383 to 384, away from the nominal code, and
codes 255 and 256 differ by the sign of the same unit. The DAC block bench
of the crossings record measures the steps around code 384.
