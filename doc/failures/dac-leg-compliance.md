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

## 3 Fix

The bias mix is scaled to 39, 41 and 21 fingers, 17.5 uA at tt, which keeps
the ratios of the correction-drift search and leaves 17.4 mV of range at the
worst crossing. A DAC that cancels the common half of its current in each leg
would remove the limit, and is a change of the network that was not tried
here.
