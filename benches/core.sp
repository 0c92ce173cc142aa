* rmsdet_core squarer output, 100 mV DC differential against zero input
* ==============================================================================
* core.sp -- squarer output of the core alone
* ==============================================================================
.include ../ip/rmsdet_core.spice

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------
Vsupply  vdd      0        DC {vdd}
Ven      en_off   0        DC 0
Ibias    vdd      icore    DC 10u
Vcm      vcm      0        DC {vcm}
Vdiff    diff     0        DC 0
Einp     inp_src  vcm      diff  0   0.5
Einn     inn_src  vcm      diff  0  -0.5
Rinp     inp_src  inp      100
Rinn     inn_src  inn      100

Xdut     vdd 0 en_off inp inn vcm icore vs_sig vs_rep rmsdet_core

* ------------------------------------------------------------------------------
* Difference network input
* ------------------------------------------------------------------------------
* Ripple section and averaging capacitor of each leg, then the rest of the
* leg as one rppd to the vdd/4 level at its far end.
XRFp     vs_sig   nf_p     0        rppd       w=1u     l=11.41u    ; 3 kOhm
XCFp     nf_p     0                 cap_cmim   w=36.5u  l=36.5u     ; 2 pF
XRLp     nf_p     far      0        rppd       w=0.5u   l=613.5u    ; 312 kOhm
XRFn     vs_rep   nf_n     0        rppd       w=1u     l=11.41u
XCFn     nf_n     0                 cap_cmim   w=36.5u  l=36.5u
XRLn     nf_n     far      0        rppd       w=0.5u   l=613.5u
Vfar     far      0        DC {vdd/4}

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

.control
set num_threads=1
save v(vs_sig) v(vs_rep)
dc vdiff 0 0.1 0.1
let out = v(vs_sig) - v(vs_rep)
let squarer_mv = (out[1] - out[0]) * 1e3
echo "squarer_mv = $&squarer_mv"
.endc
.end
