# The wake started from a railed output and a wrongly charged C2

At ss, wcs passives, 1.08 V and 85 C, a 40 mV-peak tone read within 0.5 dB of
final only 5.8 us after en. The core and the ladders come up within 0.1 us,
but the op-amp's bias and its first-stage node take 0.5 us. Meanwhile the
output sink pulled vout to vss while tn0 followed the source node, so C2n
charged to about 0.27 V and vout then returned with R2 C2 and the op-amp's
closed-loop pole, 1.0 to 1.1 us at slow and hot. The DAC current, whose gate
settled with a 0.55 us time constant, added its own tail on trimmed parts, and
C2p returned to zleg, which the DAC's common current moves by 160 mV, so the
two legs answered that ramp differently.

Attempts that fell short, each in a scratch copy of the whole detector:
- Shorting C2n until a fixed time after en left the reading starting at the
  source node instead of vzero, 50 mV low at slow and 100 mV high at fast.
- Moving the plate of C2n to vzero during the hold, with the op-amp left in
  its R2 loop, left the op-amp railed, and releasing it then lost the charge.
- Moving the plate to vzero with vout tied to tn0 woke the op-amp, but the
  plate then changed over between unequal potentials. A review of the change
  found a 20 mV-peak wake of 5.7 us at ff, wcs passives, 85 C, 1.08 V.
- Doubling the op-amp bias made the wake slower, because the op-amp was
  railed, not slow.

Fix:
- While hold is high, the op-amp's inputs leave the tap buses and it follows
  vzero, so vout never rails and C2n charges through the network to exactly
  its zero-reading state. The inputs return to the buses, break before make,
  at nearly equal potentials.
- hold comes from the op-amp's own bias, a 1.25 uA copy charging 0.86 pF, and
  XCC drops to 1.8 pF so the first stage leaves the rail sooner.
- C2p returns to vss, so both legs average over the same span.
- C2 drops to 1.5 pF (tau 0.45 us).
- The DAC diode grows to 1024 units at 30 uA, which halves its gate's time
  constant.

The follower loop used during the hold has 31 to 49 deg of phase margin, and
is listed in signoff/pending. Two ways to raise it were tried and each slowed
the wake past 3 us at slow and hot, because either the op-amp left the rail
later or the vzero pin was pulled down during the hold:
- switching 5.4 pF more Miller capacitance in during the hold (63 deg at
  fast and 85 C);
- feeding back a third of vout - vzero through a 20k and 10k divider to the
  vzero pin (75 to 79 deg).
