# Pre-charged tone reading off by a mismatch sample's pair offset

The tone benches start from an operating point with the input at its rms
value as DC, so that the averaging capacitors start near their final charge,
and they now read from 2.2 to 2.7 us instead of 4.2 to 4.7 us. In a first form
the mismatch-over-temperature bench read its 20 mV tone in the same window,
and mismatch_temp_offset moved from 0.4944 to 0.5029 at tt, 85 C, sample 4,
past its limit of 0.5 (make bench-cost on commit 2997244).

## 1 Cause

A signal pair with an input offset adds a term linear in the input to the
squarer output. A DC input carries it into the operating point, while a tone
averages it away, with a time constant of 0.8 us at tt and 85 C. In sample 4
the 20 mV reading started 1.3 mV below its final value, over a third of its
3.5 mV signal, and the reading from 2.2 to 2.7 us lay 59 uV below the one
from 4.2 to 4.7 us. The nominal part has no pair offset, and its readings
moved by under 0.1 % in the checks made before the change.

## 2 Fix

The bench reads its 20 mV tone from 4.2 to 4.7 us again, and the ratio is
0.4943 (CI run of commit e39c68b). Its 40 and 200 mV tones, whose error rows
have 0.9 dB of margin, keep the short window. The mismatch bench's tones keep
it too, as trimmed_offset moved by 0.0027 against a tenth of its margin of
0.025.
