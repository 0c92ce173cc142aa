* rmsdet_opamp open-loop gain in its difference network
* ==============================================================================
* opamp.sp -- open-loop gain of the op-amp alone
* ==============================================================================
.include ../ip/rmsdet_opamp.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Both legs and the reference sit at 0.30 V, the squarer source-node level at
* tt, which is also the op-amp's input common mode.

.param vsource = 0.30
.param vref    = 0.30
.param rsource = 2k

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
Vsupply  vdd      0        DC {vdd}
Ven      en       0        DC {vdd}
Venb     enb      0        DC 0
Ibias    ibias    0        DC 5u
Vref     ref      0        DC {vref}
Vsig     sig      0        DC {vsource}
Vrep     rep      0        DC {vsource}

* ------------------------------------------------------------------------------
* Difference network, rated load
* ------------------------------------------------------------------------------
* A large L closes the loop at DC, a large C drives the inverting pin above
* 1 Hz.

Rsp      sig      sigr     {rsource}
XR1P     sigr     inp      0        rppd       w=1u     l=46.45u    ; 12k
XR2P     inp      ref      0        rppd       w=1u     l=1167u     ; 300k
Rsn      rep      repr     {rsource}
XR1N     repr     fb       0        rppd       w=1u     l=46.45u
XR2N     fb       out      0        rppd       w=1u     l=1167u
XC2      fb       out               cap_cmim   w=36.45u l=36.45u    ; 2 pF
Xdut     vdd 0 en enb ibias inp amp out hold rmsdet_opamp
Rload    out      0        100k
Cload    out      0        2p

Lbreak   fb       amp      1G
Cdrive   amp      drive    1
Vdrive   drive    0        DC 0     AC 1

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"
ac dec 10 0.1 10
let adb = db(v(out)/v(amp))
meas ac dc_gain_db find adb at=1
.endc
.end
