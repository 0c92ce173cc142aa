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

Three first attempts fell short, each in a scratch copy at the same point:
- Shorting C2n until a fixed time after en left the reading starting at the
  source node instead of vzero, 50 mV low at slow and 100 mV high at fast.
- Moving the plate of C2n to vzero during the hold, with the op-amp left in
  its R2 loop, left the op-amp railed, and releasing it then lost the charge.
- Doubling the op-amp bias made the wake slower, because the op-amp was
  railed, not slow.

Fix:
- While hold is high, C2n stands between tn0 and vzero and charges to its
  zero-reading state, and a switch ties vout to tn0 so that the op-amp wakes
  as a follower. The plate then moves to vout, break before make.
- hold comes from the op-amp's own bias, a 1.25 uA copy charging 0.86 pF,
  and XCC drops to 1.8 pF so the first stage leaves the rail sooner.
- C2p returns to vss, so both legs average over the same span.
- C2 drops to 1.5 pF (tau 0.45 us).
- The DAC diode grows to 1024 units at 30 uA, which halves its gate's time
  constant.

With these changes the settle bench at the same point wakes every part within
2.44 us at 40, 100 and 200 mV peak (signoff sim signoff/rmsdet.toml settle
--corner slow --at temp=85, before the core was drawn).
