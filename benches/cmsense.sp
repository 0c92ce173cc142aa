* rmsdet_cmsense sensed common mode at 200 mV peak, 10 MHz
* ==============================================================================
* cmsense.sp -- sensed common mode against the input's
* ==============================================================================
.include ../ip/rmsdet_cmsense.spice

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* 200 mV peak differential at 10 MHz on the corner's common mode, through
* 100 Ohm a side as in the detector benches

Vcm      cm       0        DC {vcm}
Vsp      sp       cm       SIN(0  0.1 10e6)
Vsn      sn       cm       SIN(0 -0.1 10e6)
Rsp      sp       inp      100
Rsn      sn       inn      100

Xdut     inp      inn      vcm      0        rmsdet_cmsense

.options method=gear reltol=1e-5

.control
* 3 us is over 30 time constants of 25 kOhm and the 0.6 pF MIM
tran 0.5n 3.2u 0 0.5n
let error = v(vcm) - v(cm)
meas tran mean_v avg error from=3.0u to=3.2u
meas tran high_v max error from=3.0u to=3.2u
meas tran low_v  min error from=3.0u to=3.2u
let offset_mv = mean_v * 1e3
let ripple_mv = (high_v - low_v) * 1e3
let worst_mv = max(abs(high_v), abs(low_v)) * 1e3
echo "offset_mv = $&offset_mv"
echo "ripple_mv = $&ripple_mv"
echo "error_mv = $&worst_mv"
.endc

.end
