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
15 times that, 2.7 to 8.5 LSB of the DAC's own word. A 2.4u piece still gave
4.5 % more than half a 4.8u piece (scratch runs, DAC alone, gate driven by
an 8-finger diode at 17.4 uA).

## 2 Fix

Every finger on one gate has the same width. Bits 4 to 8 are pieces of 16
units on idac. Bits 0 to 3 are a sub-DAC of 0.3u units with their own diode
of 32 such fingers, fed by two more pieces through an NMOS 1:1 mirror, so
the sub-DAC's unit is a sixteenth of a piece whatever the width effect. The
sources and mirrors are 87 fingers, and the extracted DAC 119 devices with
its dummies.

The rest was settled in DAC-alone scratch runs at tt, ss and ff and -40, 27
and 85 C with the legs at 0.4 V, and in `signoff sim
signoff/rmsdet_crossings.toml startup --corner ss_bcs` for the wake.

- The sub-diode first had a quarter of the units' length. That alone put
  +1.4 % on the sub-DAC, and a 2:1 length ratio +3 %, so the sub-diode's
  fingers are the units' own size.
- A 2u/8u NMOS pair sat in weak inversion, where the 0.37 V difference
  between the diode's Vds and the output's (vdd - Vsg) gave +10 %, 1.8 LSB
  at each carry. The pair is long for strong inversion, with XNM 1.2 %
  longer to centre what is left.
- The wide pieces need more Vsg than the 0.3u units, so the gate, which
  starts at vdd, had further to slew at wake. Pieces of 4.8u/16u put the
  MSB 0.07 us after the wake hold at ss_bcs, against 0.017 us before it with
  the unit array. The pieces are 3.6u/12u, the same W/L with 44 % less gate
  area.
- The sub gate only starts to slew once the feed is up. With one feed piece,
  a 16-finger sub-diode and 0.3u/6u or 0.3u/4u sub-units the extracted
  sub-DAC settled 0.02 to 0.07 us after the hold at ss_bcs, partly because
  the bit drains stepped at the hand-over and pulled the sub gate through
  16 fF of wiring. Two feed pieces, 32 sub-diode fingers, 0.3u/4u
  sub-units, a vdd bus between the sub gate's bus and the bit drains, and
  the NMOS pair placed beside the riser channel bring it 0.13 us before the
  hold at offset code 0.
- A 3u diode moved the unit's drift over temperature against the bias
  block's correction by -0.3 % at -40 C and +0.16 % at 85 C, and the
  correction drifted +2.04 % at ss_bcs and 85 C against 2 % (design review
  D1). Five 3.6u/2u fingers brought it to +1.90 % but raised the unit by
  7 %, and the 27 C trim then left a residual that put the 40 mV-peak error
  at 0.50 dB at slow and -40 C (CI run of b28312c). Five 3.6u/1.875u
  fingers keep the W/L of 32 pieces: the correction stays within 1.81 % and
  the unit is 35 nA.

## 3 What it costs

The step at the DAC's own carry from 255 to 256 spreads with one sigma of
0.31 LSB over the 30 mismatch samples of signoff/rmsdet_dac.toml, on the
extracted DAC. The unit array gave 0.21 LSB in the same bench (schematic,
whose multi-finger devices draw one mismatch for all their fingers, so it
reads higher than an extraction). The one-feed sub-DAC gave 0.41 to 0.44
LSB extracted; its 0.3u NMOS pair carried most of the difference.

At offset code 263 every piece is off and sits in triode with its drain at
vdd, which loads the DAC gate most. There the sub-DAC settles 0.05 us after
the hold at ss_bcs (design review D3), where the unit array took 0.22 us.
It is listed in signoff/pending as dac_small_code_wake.
