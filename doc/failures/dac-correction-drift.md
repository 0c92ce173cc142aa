# Offset DAC correction drifts more than 2 % from 27 C

The offset DAC injects its current into the network, and the correction that it
makes, referred to the squarer output, is the DAC current times R1 + 1/(2 gm),
where R1 is the tap 8 resistance (9.72 kOhm at tt and 27 C) and 1/(2 gm) is the
pair's Vov over twice the tail current (about 8 kOhm at tt). The offset budget
allows this product 2 % of drift from its 27 C value, because a 3-sigma
correction is 75 mV at vout and 2 % of it is 1.5 mV.

## 1 Cause

The two terms of the load follow different laws. R1 is an rppd, whose slope
over temperature is the same at every process. 1/(2 gm) rises with
temperature as the mobility falls, and with tails set by the overdrive
generator its slope differs between ss and ff devices. The DAC current is a sum of shares, each with one slope over temperature
at a given process, and a sum of shares cannot follow the reciprocal of a sum
of two loads with different process slopes at both ends of the range. The
drift is worst where process and passives pull apart: ss devices on wcs
passives at 85 C, and ff devices on wcs passives at either end.

## 2 Attempts

The drift is judged in the bias bench of `make crossings` at its eleven
points.

| Attempt | DAC current | Worst drift | Where |
|---|---|---|---|
| Before | reference 100 fingers, PTAT 60 fingers, 30 uA (tails before the overdrive generator) | 2.6 to 4.7 % at five crossings | record of c327938 |
| 1 | reference and PTAT shares, ratio searched, with the earlier tails | no ratio held both ends within 4 % | scratch runs |
| 2 | reference and PTAT shares with the overdrive-set tails | -5.6 to +4.0 % | scratch runs |
| 3 | three shares, reference 42, PTAT 43, overdrive 24 fingers, from a linear fit | -2.67 to +2.99 % | scratch run of `make crossings` with xrx at 23u |
| 4 | three shares, reference 45, PTAT 47, overdrive 24 fingers, from a coordinate search at fifteen points with at least 18 uA | -2.04 to +2.54 % | crossings record of 9879ecd |

The overdrive share is a copy of the replica's current (XOC, one finger of
XMP7, into the diode XNC), which falls with temperature as the pair's gm does.
The design keeps the ratios of attempt 4 at 39, 41 and 21 fingers, 17.5 uA at
tt against 30 uA before, because 20 uA lifted the vout-side leg of the network
out of the bit sources' compliance (doc/failures/dac-leg-compliance.md).

With the mix at 17.5 uA, three of the eleven points of the crossings record
of 02c3edc missed 2 %: slow_hot_low (+2.29 %), ff_wcs_hot (-2.17 %) and
ff_wcs_cold (+2.36 %).

Once the overdrive generator held the overdrive nearly flat (doc/failures/
tail-vov-spread.md), 1/(2 gm) rose with temperature by the mobility alone,
and the old mix drifted -4.3 to +9.1 % at the crossing corners. The mix was
derived again. Attempts 5 to 7 were scratch runs, judged first with the
crossings record's formula at the 21 points of the core bench and then on
the detector with `signoff sim signoff/rmsdet_crossings.toml front --corner
fast_hot_low,ss_bcs,ff_wcs`.

| Attempt | DAC current | Worst drift, formula | Worst drift, detector |
|---|---|---|---|
| 5 | reference, PTAT and replica shares, each mirrored on its own | 5.6 % | 9.1 % |
| 6 | Veb and PTAT shares, each mirrored on its own, 54 and 38 fingers | 1.9 % | 2.3 % |
| 7 | Veb and PTAT shares fed into one diode, a replica share drained from it, one mirror | 2.0 % | 1.9 % |

In attempt 6 the two mirrors' own errors moved apart between ss and ff
devices at 1.08 V. Attempt 7 sums the shares before one mirror, so that its
error is common, and drains a copy of the replica current, which bends the
DAC current the way the mobility bends 1/(2 gm). Its mirror is short, so
that the DAC bits still settle before the wake hold falls.

## 3 Fix

Attempt 7 is the design. The row correction_drift of
signoff/rmsdet_crossings.toml is met, and the crossings record judges the
formula at its eleven crossings (doc/records/crossings.rst).
