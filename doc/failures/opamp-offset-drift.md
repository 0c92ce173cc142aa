# Op-amp offset drifted after the 27 C trim

Eight mismatch samples at tt, trimmed at 27 C, read up to 2.9 mV at zero input
at 85 C, and the offset ratio reached 0.86 against its limit of 0.5. The
op-amp's own input offset moved by up to 0.08 mV between 27 C and either end of
the range, which is 2.2 mV at vout through the noise gain of about 27. The
offset DAC follows the squarer's offset and does not remove it.

## 1 Cause

Each load of the first stage adds its threshold mismatch times its gm over the
pair's gm to the input offset. The pair runs in weak inversion, the sinks and
the mirror nearer strong inversion, and the op-amp bias from rmsdet_bias falls
from 11.35 to 8.16 uA between -40 and 85 C at tt, so that ratio moves by 9 %
for the sinks and 23 % for the mirror over the range. The 6u/3u sinks and
the 8u/1u mirror were small, so their shares of the offset were large.

The kit also draws its 2 nm length mismatch once for each instance, whatever
its width. In the 200u/1u pair this is 0.2 % of current factor, which the
weak-inversion pair reads as an offset proportional to absolute temperature.

## 2 Fix

- Each sink is two rows of six sink units in series (XMN1A1 and XMN1A2, XMN1B1
  and XMN1B2, 12u/3u each). This keeps the current and gm of three units at
  four times their area, and the stack tracks the sink unit, so the systematic
  offset stays flat over temperature. The lower row runs below its own
  saturation voltage as part of the stack.
- The mirror grows from 8u/1u to 20u/1u near weak inversion, and XMP7 from
  48u/1u to 120u/1u to keep six times the mirror's density.
- The NMOS bias branch carries 10 uA instead of 5 uA (XMPX 8u/1u, XMNB two sink
  units). With 5 uA the larger sink gates brought vsink up about 0.1 us later,
  the first stage took over only as hold fell, and a 40 mV-peak wake at tt and
  85 C took 2.54 us instead of 2.09 us. The op-amp draws 75.0 uA instead of
  70.0 uA at tt.
- XRB drops from 24k to 18k, so the cascode gate sits 0.18 V instead of 0.12 V
  above vsink and the upper sink row keeps 32 mV of saturation margin at the
  fast corner (the old sink had 21 mV).

## 3 Runs

The op-amp alone was run as a follower at tt, 0.30 V input, 100 kOhm load, with
the bias current of rmsdet_bias at each temperature, in a deck outside the
project. A series source in the gate of one device at a time gave a 3-sigma
shift (3.9 mV/sqrt(WL) for sg13_lv_nmos, 2.2 mV/sqrt(WL) for sg13_lv_pmos, WL
in um2). The table below gives the input offset at 27 C and its change at -40
and 85 C.

| Shift | Before, 3 sigma and offset (mV) | Before, change at -40 / 85 C (mV) | After, 3 sigma and offset (mV) | After, change at -40 / 85 C (mV) |
|---|---|---|---|---|
| XMP1 | 0.467, 0.467 | 0.000 / 0.000 | 0.467, 0.467 | 0.000 / 0.000 |
| XMN1A | 2.758, 1.335 | -0.067 / +0.055 | 1.379, 0.682 | -0.033 / +0.030 |
| XMN2A | 4.137, 0.077 | -0.010 / +0.017 | 4.137, 0.051 | -0.005 / +0.008 |
| XMP3A | 2.333, 0.579 | -0.067 / +0.067 | 1.476, 0.495 | -0.040 / +0.039 |
| XMP7 | 0.953, 0.002 | 0.000 / 0.000 | 0.602, 0.001 | 0.000 / 0.000 |
| XMN1A, 3.9 mV (review case W3) | 1.893 | -0.094 / +0.077 | 1.942 | -0.091 / +0.085 |

A fixed 3.9 mV on a sink still gives the same offset, because the sink keeps
its gm, but it is now 8.5 sigma of the larger sink instead of 4.2 sigma.

One hundred copies of the same follower with the kit's mismatch (seed 1) gave
the spread below, for all devices and for one group at a time.

| Figure (mV, one sigma) | Before | After |
|---|---|---|
| Offset at 27 C | 0.757 | 0.497 |
| Change at -40 / 85 C | 0.055 / 0.050 | 0.036 / 0.033 |
| Sinks alone, change at -40 / 85 C | 0.041 / 0.035 | 0.019 / 0.016 |
| Mirror alone, change at -40 / 85 C | 0.032 / 0.032 | 0.022 / 0.021 |
| Pair alone, change at -40 / 85 C | 0.022 / 0.018 | 0.022 / 0.018 |

The detector rows were run with `signoff sim signoff/rmsdet.toml mismatch_temp
--corner tt --samples 8 -j 3`, before at 08:29 UTC and after at 10:09 UTC, with
the drawn core. The new devices change the order of the draws, so a sample
number is not the same part before and after. The table below summarises them.

| Figure | Before | After |
|---|---|---|
| offset_ratio | 0.020 to 0.858, 5 of 16 over 0.5 | 0.008 to 0.752, 2 of 16 over 0.5 |
| error_db | -1.77 to +1.16 | -1.59 to +0.95 |
| Sample 2, zero reading at -40 / 85 C (mV) | -1.20 / +2.39 | -1.78 / +0.76 |
| Sample 2, offset_ratio at -40 / 85 C | 0.25 / 0.70 | 0.38 / 0.22 |

The stability and settle benches were run on the tree after the fix and, for
the figures before, on a copy of it that differed only in the op-amp. The
stability bench (`--corner slow,tt,fast --at temp=-40,85`) gives 78.2 to
110.3 deg and a DC loop gain of 45.2 to 51.3 dB, against 79.7 to 112.3 deg and
42.8 to 48.9 dB before. The settle bench wakes within 1.47 to 2.57 us at every
corner and temperature, against 1.47 to 2.52 us before. The first-stage
devices keep at least 32 mV of saturation margin at slow (-40 C, input 0.20 V)
and fast (85 C, input 0.44 V).

## 4 Second and third attempts: the drawn units

The kit draws width and length mismatch (4 nm and 2 nm, one sigma) once for
each instance whatever its size, while threshold and mobility mismatch scale
with area. A 20-finger instance therefore carries one full length draw, a
current-factor error of 0.2 % for a 1 um length, which the weak-inversion pair
and the loads turn into an input offset of n Ut times that error: about 65 uV,
proportional to absolute temperature, which the 27 C trim cannot follow. A
drawn device is made of unit fingers whose edges vary on their own, and the
drawn core is extracted with one instance for each unit.

- Attempt 2, taken: the sinks (24 units of 2u/3u) and the mirror (10 units of
  4u/1u) are written as their drawn units, one instance each. The circuit is
  otherwise unchanged.
- Attempt 3, not taken: the pair written as two, four or five units a side as
  well. With the pair in four units, sinks and mirror in units,
  `signoff sim signoff/rmsdet.toml mismatch_temp --corner tt --samples 16 -j 3`
  gave 1 of 32 values over 0.5 (0.502 at 85 C, a sample whose offset code is
  217, far from the centre of 256) and a spread of the zero-reading change
  from -40 to 85 C of 1.09 mV (one sigma), against 1.99 mV for the first 16
  samples of the record of 6e56f6e. But the op-amp bench of `make crossings`
  then stopped at the rise of en with a time step too small on the tail node
  at five of its nine points (slow_cold_low, slow_cold_high, slow_hot_low,
  ss_bcs_cold and ff_wcs_hot). At slow_cold_low the bench also stopped with
  the pair in two or five units, and with the pair in four units and the
  sinks and mirror as single instances; it ran with sinks and mirror in units
  and the pair as one instance. The tail floats in power-down, and holding
  it would change the wake, which was not tried here.
- Attempt 3, taken with the hand-over fix of doc/failures/wake-hand-over.md:
  the pair is ten 20u/1u ng=2 units a side. The tail, the fold nodes and the
  nodes between the sink rows are now held at vss in power-down. The block
  bench still stopped, on the nodes of its open-loop and common-mode copies,
  whose 1 GH breaks and 1 F drives made the transient too stiff; the bench
  now closes them before its transient, and runs at every crossing.

## 5 Records

`make mismatch-temperature` (30 samples at tt, slow and fast, -40 and 85 C):

| Commit | Op-amp | Values over 0.5, of 60 at tt / slow / fast | Worst offset ratio | Spread of the change from -40 to 85 C at tt (mV, one sigma) |
|---|---|---|---|---|
| 56f8042 | before this note | 19 / 17 / 22 | 1.417 (fast, 85 C) | not kept |
| 6e56f6e | attempt 1 | 12 / 7 / 14 | 1.047 (fast, 85 C) | 2.36 |
| 04096c3 | attempt 2 | 6 / 8 / 11 | 0.967 (fast, 85 C) | 2.13 |
| 02c3edc | attempt 2, with the tails of doc/failures/tail-vov-spread.md and the offset DAC of doc/failures/dac-leg-compliance.md | 4 / 3 / 9 | 0.845 (fast, -40 C) | 1.96 |
| 9d46d37 | attempt 3, with the output sink still switched by hold (doc/failures/wake-hand-over.md), extracted core | 5 / 2 / 11 | 1.086 (fast, 85 C) | 1.60 |

The worst error stays inside -2 to 2 dB in every record after 56f8042.

## 6 What is left after attempt 3

`signoff sim signoff/rmsdet.toml mismatch_temp --corner tt --samples 8 -j 4`
on the tree of 98f0fec gave 2 of 16 values over 0.5 (0.604 for sample 4 and
0.552 for sample 6, both at -40 C). The zero reading moves from -40 to 85 C
by +1.85 mV on average and 1.06 mV one sigma, against 1.99 mV one sigma for
the first 16 samples of the record of 6e56f6e.

A share of the move is in the design itself, not in its mismatch. The zero-
input deck of each sample was rerun at -40, 27 and 85 C at the sample's
trimmed code, with the kit's mismatch turned off (mm_ok=0) in every block or
in every block but the op-amp:

| Sample, code | Move from 27 C, all mismatch (mV) | No mismatch (mV) | Op-amp mismatch alone (mV) |
|---|---|---|---|
| 4, 253 | -1.84 / +1.62 | -0.64 / +0.73 | -0.92 / +0.92 |
| 2, 241 | -0.92 / +0.73 | -2.08 / +1.97 | -2.04 / +1.86 |
| 6, 226 | -2.10 / +1.29 | -3.89 / +3.53 | -4.10 / +3.99 |

With no mismatch, a part held at a code away from 256 keeps the DAC's whole
correction, 28 mV at code 241 and 59 mV at 226, which moves by 3.3 to 3.6 %
from 27 C at each end. The op-amp's own mismatch adds up to 0.3 mV at each
end to sample 4 and, at the other two, keeps the move within 0.5 mV of the
no-mismatch part's. The correction drift of the offset DAC, listed in
signoff/pending as rmsdet_crossings:spec:correction_drift
(doc/failures/dac-correction-drift.md), is now the larger share.

## 7 Still open

After attempt 2, 25 of the 180 values of the record of 04096c3 still read an
offset ratio over 0.5, up to 0.967 at fast and 85 C, and mismatch_temp_offset
stays in signoff/pending. The zero reading of a sample moves with temperature
by 2.1 to 2.6 mV (one sigma, -40 to 85 C, at vout), against the 2 mV that half
the 20 mV-peak reading allows, and up to half a DAC step (0.9 mV at vout) is
already used by the trim at 27 C. The pair's length draw, which attempt 3
removed in a scratch copy, is the largest share left in the op-amp; the DAC
correction's own drift (2.6 to 4.7 % at the crossings, doc/records/crossings.rst)
adds to samples far from the centre code. A 200u/2u pair halves the pair's
share, but in a run of attempt 1 it lowered the hold-mode phase margin from
30.8 to 24.4 deg and the loop crossing from 10 to 7 MHz, and still left one of
16 values at 0.57, so it was not taken. Once the op-amp is drawn, its pair
fingers are extracted as their own instances, as in the core, and the record
is to be made again on that extraction.

## 4 After the flat overdrive

The mismatch-over-temperature record of commit ea04dfd (30 samples at each of
tt, slow and fast, read at -40 and 85 C) has 20 of its 180 offset ratios over
0.5, up to 1.075 at fast and -40 C, against 18 of 180 and 1.09 in the record
of commit 9d46d37. Sample 21 is the worst at four of the six points. It trims
to offset code 256, so the offset DAC adds nothing to its drift, and its
squarer offset holds at 1.63 to 1.65 mV from -40 to 85 C, because the
overdrive is now nearly flat. The op-amp's input, amp_p - amp_n, moves from
1.55 to 1.76 mV over the range, and through the noise gain of about 27 that
moves the reading from +1.99 to -3.81 mV, all of its drift (operating points
of the record's own deck of sample 21 at tt, at -40, 27 and 85 C).

| Attempt | Change | Ratios over 0.5 | Worst ratio | Run |
|---|---|---|---|---|
| 1 | op-amp loads in larger units (section 2), DAC mix of three shares | 18 of 180 | 1.09 | record of 9d46d37 |
| 2 | flat overdrive, DAC mix of Veb and PTAT shares less the replica share | 20 of 180 | 1.075 | record of ea04dfd |
| 3 | as 2, with the op-amp bias copied from the PTAT loop | 9 of 60 at tt | 0.858 | scratch run at tt, `signoff sim signoff/rmsdet.toml mismatch_temp --corner tt --samples 30` |

The PTAT bias halves the drift of sample 21, but it moves other samples the
other way, and at tt it leaves 9 of 60 ratios over 0.5 against 7 of 60 in
the record, so it was not taken. A bias current that grew as the square of
the temperature would hold the loads' gm against the weak-inversion pair's,
and storing the op-amp's offset during the wake hold would cancel it, but a
stored value must hold over an enabled time with no upper limit, and a
switch leaks 0.27 pA at ff and 85 C. Neither is built.
