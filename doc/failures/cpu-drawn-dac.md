# Extracted DAC took CI past its CPU budget

With the drawn DAC and common-mode sense in every detector bench, the CI run
of commit 027fa7a took 139.0 CPU-minutes against the 120 of the sign-off
budget. The CI run of b28312c, with a few scratch simulations beside it, took
123.0.

## 1 Cause

The extraction gives one device a finger. The DAC's schematic is 34 devices
and its extraction 119, so a detector tone deck holds 410 MOS devices
against 325, and every detector run costs more: a function-bench tone deck
at tt took 8.9 s against 7.6 s, the fastest of five runs each (scratch runs
of b28312c). The mismatch, settle and mismatch_temp benches, which run most
of the detector's simulations, grew with it.

## 2 Fix

- The detector configurations name the KLU solver, which took the same tone
  deck about 12 % faster than Sparse. The noise deck keeps naming Sparse,
  because KLU gives wrong .noise results.
- The mismatch bench no longer runs a 100 mV tone for each of its 30
  samples. No row and no document read that figure.

Every row of the detector and crossings configurations moved by under a
tenth of its margin (tools/compare_values.py on the CI runs of 027fa7a and
0a0e397). The CI runs of 0a0e397, 13c7f60 and 3c87545, which run the same
simulations, took 114.6, 108.0 and 117.7 CPU-minutes, so the margin left is
small and the machine's speed alone moves it by about 10 %.
