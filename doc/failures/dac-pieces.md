# DAC pieces of 16 units moved the LSB bits by up to 9 LSB

The drawn DAC could not keep its 511 unit fingers. The extraction gives one
device a finger, and 639 extracted fingers (511 units and the 128-finger
diode) would have taken a detector tone run from 16 to 36 s (review K2). The
first cut drew bits 4 to 8 as pieces of 16 units, one 4.8u/16u finger each,
and kept bits 0 to 3 as 0.3u/16u units on the same gate.

## 1 Cause

A 0.3u finger carries more current per W/L than a 4.8u one, because of the
narrow-width effect of the kit's PMOS. At the same gate voltage a 0.3u/16u
finger gave 31 % more than a sixteenth of a 4.8u/16u finger at tt and 27 C,
18 % at ss and 85 C and 57 % at ff and -40 C. Every carry into bit 4 or above
compares the 15 units of bits 0 to 3 with one piece, so its step was off by
15 times that, 2.7 to 8.5 LSB. A 2.4u piece still gave 4.5 % more than half a
4.8u piece (scratch runs of the width bench, DAC alone, gate driven by the
8-finger diode at 17.4 uA).

## 2 Fix

Every finger on one gate has the same width. Bits 4 to 8 are pieces of 16
units on idac. Bits 0 to 3 are a sub-DAC of 0.3u units with their own diode of
16 such fingers, fed by one more piece through an NMOS 1:1 mirror, so the
sub-DAC's LSB is a sixteenth of a piece whatever the width effect. The
sources and mirrors are 73 fingers.

Three things had to be settled on the way, each in a DAC-alone scratch run at
tt, ss and ff and -40, 27 and 85 C, with the legs at 0.4 V.

- The sub-diode first had four 0.3u/4u fingers, a quarter of the units'
  length. That ratio alone put +1.4 % on the sub-DAC, and a 2:1 ratio +3 %,
  so the diode is 16 fingers of the units' own size.
- A 2u/8u NMOS pair sat in weak inversion, where the 0.37 V difference between
  the diode's Vds and the output's (vdd - Vsg) gave +10 %, 1.8 LSB at each
  carry. The pair is now 0.3u/16u in strong inversion, with XNM 1.2 % longer
  to centre what is left, and every carry is within -0.28 to +0.24 LSB.
- The sub gate only starts to slew once the feed is up, and it is held at vdd
  in power-down. With 0.3u/8u sub-units and a 0.5u/32u pair the sub-DAC was
  within 2 % 0.15 us after the wake hold fell with ss devices, bcs passives,
  1.08 V and -40 C (`signoff sim signoff/rmsdet_crossings.toml startup
  --corner ss_bcs`, scratch). The 0.3u/16u pair and 0.3u/6u sub-units bring
  it 0.08 us before the hold.

The wide pieces need more Vsg than the 0.3u units, so the gate, which starts
at vdd, had further to slew at wake. Pieces of 4.8u/16u put the DAC bit
0.07 us after the hold at ss_bcs, against 0.017 us before it with the unit
array. At 3.6u/12u, with the same W/L and 44 % less gate area, the main
pieces settle 0.23 us before the hold.

## 3 What it costs

The smaller gate area and the sub-DAC's mirror widen the spread of the step
at the MSB carry. Over 100 mismatch samples at tt (DAC alone, `signoff sim
signoff/rmsdet_dac.toml dac --schematic --samples 100 --corner tt`) one
sigma is 0.43 LSB, against 0.21 LSB for the unit array in the same bench.
The row dac_carry_spread asks 0.33 LSB, so that the DAC stays monotonic at
three sigma, and is pending after these attempts, each over 100 samples:

| Attempt | One sigma (LSB) | Why it was not taken |
|---|---|---|
| NMOS pair 0.4u/24u | 0.39 | little gain |
| NMOS pair 1.2u/64u | 0.34 | the pair's gate area delays the sub-DAC; a 0.5u/32u pair alone moved it 0.19 us later at ss_bcs, past the hold |
| ideal mirror, sub-units 0.3u/12u | 0.29 | shows the main pieces' own share, about 0.28, set by their area |

The main pieces' share can only fall with more gate area, which the wake
slew does not allow without a faster start of the DAC gate.
