# Verilog-A model reading biased by the time step

The model bench compares the Verilog-A model with the transistors on one
100 mV-peak tone at 10 MHz. When the tone runs of the benches moved from a
1 ns to a 2.5 ns step bound, the transistor reading moved by 0.03 % while the
model's reading fell by 1.1 %, and model_agreement at tt went from -0.009 dB
to -0.057 dB.

## 1 Cause

The model's mean reading over the same window falls with the square of the
time step, while the transistors' does not. The table below gives the model's
reading at tt, gain code 9 and offset code 256, averaged from 2.2 to 2.7 us
(scratch runs of the model bench's tone deck, with the parameters that the
model bench fitted at tt on this change).

| Step bound | Model reading (mV) |
|---|---|
| 2.5 ns | 98.51 |
| 1 ns | 99.61 |
| 0.5 ns | 99.90 |
| 0.25 ns | 99.97 |
| 0.1 ns | 100.00 |

At 2.5 ns the steps are uniform, and the mean of vd^2 over the samples of the
window is 5.000e-3 V^2, exact to 1e-11. The bias therefore arises in the time
integration of the model's averaging node and not in the input's sampling.
It also depends on the method: at 2.5 ns gear of order 1 gives 99.38 mV,
gear of order 2 98.44 mV and trapezoidal 97.48 mV over 4.2 to 4.7 us. A linear
averaging pole driven by exact samples should keep its mean under each of
these methods, so the model or its compiled form holds a term that the
integration biases. That term was not found.

## 2 Fix

The model's runs take a 0.1 ns step bound (MODEL_STEP in benches/model.py),
where the bias is about 0.005 % by the trend of the table. A model run costs well under a second even
then, while the transistor runs keep 2.5 ns. The law sweep's model runs take
the same step. The records of commit 163e525 and before ran the model at 1 ns,
so their model readings are about 0.4 % low at 100 mV peak.

The cause inside the model stays open.

With the fix, model_agreement reads +0.008, -0.024 and +0.007 dB at tt, slow
and fast (CI run of commit e39c68b).
