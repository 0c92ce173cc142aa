=============================
rmsdet sign-off budget record
=============================

1 Method
========

The cost of a bench is the sum of the user and system CPU time of its ngspice
runs. `make bench-cost` signs every configuration off with tools/cpu/ngspice
first on PATH, which logs each run's folder and CPU time, and
tools/bench_cost.py sums the log by configuration and bench. The tables below
were typed from its output and from that of tools/compare_values.py, for two
runs:

- Before: commit 163e525, `signoff run` on each configuration with -j 5 in a
  clean work tree, with the same logging by a copy of the wrapper outside the
  tree, because that commit has none. A few scratch simulations shared the
  machine for part of the run.
- After: commit e39c68b, `make bench-cost JOBS=8` in a clean clone, with
  nothing else running. It took 13.0 minutes on 8 cores.

Both runs are deterministic apart from their CPU time: the mismatch samples
use fixed seeds, and each ngspice run has one thread. The CI run of commit
e39c68b (`bash .ci/run` on a clean clone with an empty HOME, nothing else
running) took 12.1 minutes on 8 cores and printed 82.3 CPU-minutes, which
includes the build, the tests, the kit-rule script, the logic flow and
signoff's own extraction and LVS. That is less than the ngspice runs of the
after run alone, 83.5 CPU-minutes, because the CPU time of the same runs
varies from one run to the next. Two later CI runs on clean clones, of
commits e8e15de and 1f547b9, whose benches run the same simulations and gave
identical row values, took 12.6 and 16.0 minutes and 84.2 and 89.9
CPU-minutes, so the machine's speed alone moves the total by about 10 %. The
CI run of commit 163e525 took 40.6 minutes on 8 cores and about 285
CPU-minutes.

2 Cost of each bench
====================

The table gives each bench's runs and CPU-minutes before and after, against
its budget line. The settle line holds the settle and wake benches, and the
crossings line the four benches of signoff/rmsdet_crossings.toml.

===================================================  =====  =======  =====  =======  ======
Bench                                                Runs   Before   Runs   After    Budget
===================================================  =====  =======  =====  =======  ======
settle, wake                                         387    80.2     115    21.9     25
mismatch                                             561    71.7     90     21.2     22
mismatch_temp                                        254    28.6     80     14.5     12
hf                                                   9      16.8     9      4.1      5
error                                                82     17.3     24     4.9      8
model, twotone, vcm, function                        150    20.9     47     6.9      10
startup, stability, power, powerdown, noise          16     4.7      16     2.8      5
faults                                               51     4.8      20     1.6      5
crossings configuration                              60     13.2     27     5.5      8
the drawn blocks' own configurations                 6      0.0      6      0.0      5
the two modes                                        none   none     none   none     10
all ngspice runs                                     1576   258.5    434    83.5
===================================================  =====  =======  =====  =======  ======

The mismatch_temp bench is 2.5 CPU-minutes over its line, because its 20 mV
tone is read after seven time constants (section 3). The excess is taken
from the error bench's line, which has 3.1 to spare.

The savings come from four changes:

- The operating points of one temperature share one ngspice process, which
  alters the input and code sources between them and skips the plain Newton
  start, which did not converge for the enabled detector in any run. A session
  of 10 to 17 points costs 15 to 21 s, against 3.3 to 3.6 s a point before. A mismatch
  sample keeps its draw, because the circuit is loaded once.
- Tone runs start pre-charged and are read from 2.2 to 2.7 us at a 2.5 ns
  bound, against 4.2 to 4.7 us at 1 ns. An error bench tone run costs 11.4 s
  against 45.1 s. The 100 MHz tone is bounded at 0.3125 ns, 32 points a
  period, against 0.125 ns.
- The wakes run at a 5 ns bound after a 0.3 us sleep, against 2 ns after
  1 us, and cost 15.4 s against 33.5 s. The settle bench wakes every part at
  100 mV at the corner's temperature, which wake_settling reads, and the new
  wake bench wakes them at 40 and 200 mV at -40 and 85 C, which wake_40mv and
  wake_200mv read. The wakes that no row read, 40 and 200 mV at the corner's
  temperature and 100 mV at the ends of the range, are no longer run. This
  takes 63 wakes against 117.
- The startup deck and the model's step run are bounded at 10 ns, because no
  tone is applied there.

3 Readings
==========

Every row of every configuration holds the same points as before, with the
same verdicts: signoff/rmsdet.toml passes its 28 rows and 3 faults,
signoff/rmsdet_core.toml and signoff/rmsdet_opamp.toml pass, and
signoff/rmsdet_crossings.toml leaves vov and correction_drift open. The table
gives, for each row whose value moved, the largest change at one point and a
tenth of the row's margin in the run before, its worst value's distance from
the nearer limit. The rows error_40mv, error_89mv and error_200mv read the
same figures as their stretch rows and moved alike. Every change is within
its tenth.

=========================  ======================  ===========  ===========
Row                        Point                   Change       Tenth
=========================  ======================  ===========  ===========
error_40mv_stretch         slow, 85 C              +0.0021 dB   0.0042 dB
error_89mv_stretch         slow, 85 C              +0.0021 dB   0.031 dB
error_200mv_stretch        slow, 85 C              +0.0034 dB   0.029 dB
error_40mv_vcm             slow                    +0.0015 dB   0.10 dB
function_tt                tt                      +0.0012 dB   0.099 dB
function                   fast                    +0.0013 dB   0.13 dB
two_tone                   slow                    -0.0009 dB   0.048 dB
frequency_response         slow                    -0.0014 dB   0.099 dB
ripple                     tt                      -0.0031 dB   0.022 dB
model_agreement            fast                    +0.017 dB    0.046 dB
wake_settling              tt                      -0.041 us    0.25 us
wake_40mv                  tt, -40 C               -0.038 us    0.19 us
wake_200mv                 slow, -40 C             -0.044 us    0.20 us
reference_startup          fast                    -0.0032 us   0.065 us
dac_bit_before_hold        fast                    +0.0011 us   0.053 us
trimmed_offset             tt, sample 4            +0.0027      0.025
mismatch_temp_error        tt, 85 C, sample 4      -0.041 dB    0.090 dB
mismatch_temp_offset       tt, 85 C, sample 4      -0.00012     0.00056
correction_drift           ff_wcs, -40 C           -0.00009 %   0.094 %
dac_bit_before_hold        ff_wcs (crossings)      +0.0009 us   0.022 us
startup                    ff_wcs (crossings)      -0.0009 us   0.049 us
function                   fast_hot_low            +0.0013 dB   0.13 dB
=========================  ======================  ===========  ===========

The rows of the error bench gain up to 0.0034 dB, because the pre-charged
reading of the nominal part still falls with a time constant of 0.7 to 1.1 us
and is read 2 us sooner. The wake rows move by up to 0.044 us. At tt the
move of the offset part, 2.372 to 2.331 us, comes from the time step alone
(scratch runs at 2 and 5 ns, each with en at 0.3 and at 1 us): a trough of
the 20 MHz ripple near the edge of the 0.5 dB band leaves the band at 2 ns
and not at 5 ns, and the settle time moves by one ripple period. The model's
runs moved to a 0.1 ns step, because its reading falls with the step
(doc/failures/model-step-bias.md).

A first form read the mismatch_temp bench's 20 mV tone from 2.2 to 2.7 us as
well. Its offset ratio at tt, 85 C and sample 4 moved from 0.4944 to 0.5029,
and the row failed. A sample's pair offset puts a term linear in the input
into the pre-charged operating point, which the tone then averages away with a
time constant of 0.8 us. In that sample it set the 20 mV reading 1.3 mV low at
the start, over a third of its 3.5 mV signal, and the reading from 2.2 to
2.7 us lay 59 uV below the one from 4.2 to 4.7 us. The 20 mV tone of that
bench is read from 4.2 to 4.7 us again, and the ratio is 0.4943.
