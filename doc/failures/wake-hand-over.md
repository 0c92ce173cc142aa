# The wake hold ended inside the follower's ringing

At fast and 85 C the hold fell 0.59 us after en, just as the hold-mode
follower came within 2 mV of vzero, and 7 to 40 ns after its last excursion
past 10 mV in the case of design review H1. Three causes added up:

- The follower loop had 28 to 44 deg of phase margin. It has 27 times the
  feedback factor of the running loop, and the Miller capacitor was sized for
  the running loop.
- The hold timer's threshold followed the NMOS threshold, so it fell with
  temperature. The timer current falls with the op-amp's bias, but the hold
  still grew less with temperature than the follower's settling did.
- The op-amp tail floated in power-down, so the state at en depended on how
  long the part had slept.

## Attempts

Each was run on a scratch copy of the whole detector, with the stability
bench's hold loop at fast and 85 C and the settle bench's wake deck at slow
and 85 C.

| Attempt | Hold-loop margin at fast, 85 C | Why it was not taken |
|---|---|---|
| Zero resistor from 5.2k to 12k | 45 deg | at slow the running loop fell to 24 deg and the hold loop to 5 deg |
| Tail at a quarter while hold is high | 58 to 72 deg | the follower slews on a quarter of the current, and any load mismatch is four times larger at its input, so the follower was still 80 mV off when hold fell |
| Pair sources split by 20k to 60k while hold is high | 54 to 76 deg | as the tail option: the resistor limits the slewing current, and the input offset grows with the degeneration |
| Miller capacitor to the cascode node | 25 deg | the 5 uA cascodes make a pole near the crossing |
| 5.4 pF more Miller capacitance | 66 deg | the follower was 110 to 180 mV off at the end of the hold, slewing the extra charge |
| A second output stage while hold is high | 66 deg | XMP7's twin loads the first-stage node in the running loop too, so the slow hold loop fell to 58 deg |
| Tail held at vdd in power-down | not run | the pair then holds the fold nodes at vdd, and the sinks take 0.35 us to pull them and the pair's wells down |

## Fix

- While hold is high, 1.8 pF (XCX) joins the Miller capacitor through a
  switch at the output, where an NMOS conducts at every corner. The running
  Miller capacitor is 2.2 pF instead of 1.8 pF.
- The output stage runs at 45 uA (XMN8 and XMN8B, nine sink units) in both
  modes, for the gm of XMP7 that the follower's second pole needs at fast
  corners. A first version switched the extra 25 uA on only while hold was
  high. A review of that version found that switching it off kicked vout by
  44 to 46 mV within 20 ns, while the op-amp's inputs changed over, and the
  reading then started 2 to 3 dB above its final value at 40 mV peak and 6.8
  times it at 20 mV peak. With the sink left on, the reading starts within
  4 mV of zero and rises to its final value (settle bench's nominal 40 mV
  deck at tt, slow and fast, XMN8B on in both modes).
- Tail, fold nodes and the nodes between the sink rows are held at vss in
  power-down, so every wake starts from the same state.
- XMH1P is a 1u/2u pull-up instead of a weak 0.5u/10u one. The threshold is
  0.34 to 0.39 V and falls by 0.05 V from -40 to 85 C, so the hold now grows
  with temperature as the follower's settling does. XCR stays near its old
  value, 1.55 pF. At 1.40 pF the hold at ss devices, bcs passives, 1.08 V and
  85 C fell only 2 % after the follower settled.
- XMPR is 2u/3u and XMH1N 2u/1u, for a timer mismatch of about 1.8 % (one
  sigma, from the kit's coefficients).

The op-amp's bias input was halved to 4.7 uA with XMPB. With the output
stage at 45 uA, active power at tt is 0.301 mW, against 0.287 mW before and
0.272 mW with the output sink switched (`signoff sim signoff/rmsdet.toml power
--corner tt`, extracted core and op-amp). That is above the 0.275 mW that the
op-amp's wake change was allowed, and is listed in signoff/pending.

## Runs

With the output stage at 45 uA in both modes, extracted core and op-amp
(`signoff sim signoff/rmsdet.toml stability --corner tt,slow,fast`):

| Figure | tt | slow | fast |
|---|---|---|---|
| Hold-loop margin, stability bench (deg) | 78.8 | 84.3 | 64.6 |
| Running-loop margin, stability bench (deg) | 108.0 | 97.9 | 135.6 |

The follower's settling was taken from the settle bench's nominal 40 mV wake
deck with XCR enlarged, so that the hold lasts 1.5 to 2.7 us. The hold itself
comes from the same deck with XCR at 1.55 pF. The spare is the share of the
hold left after the follower is within 2 mV.

| Corner and temperature | Follower within 2 mV (us) | Hold falls (us) | Spare |
|---|---|---|---|
| slow, -40 C | 0.577 | 0.772 | 25 % |
| slow, 85 C | 0.668 | 0.894 | 25 % |
| tt, -40 C | 0.494 | 0.681 | 27 % |
| tt, 27 C | 0.536 | 0.754 | 29 % |
| tt, 85 C | 0.672 | 0.852 | 21 % |
| fast, -40 C | 0.434 | 0.603 | 28 % |
| fast, 85 C | 0.625 | 0.842 | 26 % |
| ff, bcs, 1.08 V, 85 C | 0.656 | 0.787 | 17 % |
| ss, bcs, 1.20 V, 27 C | 0.493 | 0.598 | 18 % |
| ff, wcs, 1.20 V, 27 C | 0.630 | 0.984 | 36 % |
| ss, bcs, 1.08 V, 85 C | 0.578 | 0.635 | 9 % |

The last point is not a corner of any configuration.

Before the fix, on a copy of 853a68a with only the power-down rails added,
the follower came within 2 mV at 0.33 to 0.59 us and the hold fell at 0.49 to
0.76 us, with no spare at fast and 85 C (0.589 against 0.588 us). The 3-sigma
timer mismatch, 5.4 %, is inside the smallest spare.
