* rmsdet_lpf block testbench
* ==============================================================================
* lpf.sp -- difference network gain at taps 0, 8 and 15, and vzero
* ==============================================================================
* header.spice in the run folder holds the models, .temp, vdd and vsource (the
* squarer source-node level).

.include header.spice
.include ../../ip/rmsdet_bias.spice
.include ../../ip/rmsdet_lpf.spice
.include ../../ip/rmsdet_opamp.spice

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* vdiff moves the two source nodes apart about vsource, each behind the
* squarer's 1/(2 gm). tap selects the one-hot gain tap.

.param rsource = 2k
.param tap     = 8

* ------------------------------------------------------------------------------
* Supply and enables
* ------------------------------------------------------------------------------

vsup     supply    0         {vdd}
rsup     supply    vdd       1
ven      en_src    0         {vdd}
ren      en_src    en        1k
venb     enb_src   0         0
renb     enb_src   enb       1k

* ------------------------------------------------------------------------------
* Tap gates through 1 kOhm
* ------------------------------------------------------------------------------

vt15     gt15      0         {tap == 15 ? vdd : 0}
rt15     gt15      tap[15]   1k
vt14     gt14      0         {tap == 14 ? vdd : 0}
rt14     gt14      tap[14]   1k
vt13     gt13      0         {tap == 13 ? vdd : 0}
rt13     gt13      tap[13]   1k
vt12     gt12      0         {tap == 12 ? vdd : 0}
rt12     gt12      tap[12]   1k
vt11     gt11      0         {tap == 11 ? vdd : 0}
rt11     gt11      tap[11]   1k
vt10     gt10      0         {tap == 10 ? vdd : 0}
rt10     gt10      tap[10]   1k
vt9      gt9       0         {tap == 9 ? vdd : 0}
rt9      gt9       tap[9]    1k
vt8      gt8       0         {tap == 8 ? vdd : 0}
rt8      gt8       tap[8]    1k
vt7      gt7       0         {tap == 7 ? vdd : 0}
rt7      gt7       tap[7]    1k
vt6      gt6       0         {tap == 6 ? vdd : 0}
rt6      gt6       tap[6]    1k
vt5      gt5       0         {tap == 5 ? vdd : 0}
rt5      gt5       tap[5]    1k
vt4      gt4       0         {tap == 4 ? vdd : 0}
rt4      gt4       tap[4]    1k
vt3      gt3       0         {tap == 3 ? vdd : 0}
rt3      gt3       tap[3]    1k
vt2      gt2       0         {tap == 2 ? vdd : 0}
rt2      gt2       tap[2]    1k
vt1      gt1       0         {tap == 1 ? vdd : 0}
rt1      gt1       tap[1]    1k
vt0      gt0       0         {tap == 0 ? vdd : 0}
rt0      gt0       tap[0]    1k

* ------------------------------------------------------------------------------
* Sources: the squarer's two outputs
* ------------------------------------------------------------------------------

vsrc     src       0         {vsource}
vdiff    diff      0         0
esig     sig       src       diff   0      0.5
erep     rep       src       diff   0      -0.5
rsig     sig       vs_sig    {rsource}
rrep     rep       vs_rep    {rsource}

* ------------------------------------------------------------------------------
* Network, op-amp, its bias and the rated loads
* ------------------------------------------------------------------------------
* The DAC and core diodes of bias.sp stand in for the other bias loads. With
* no DAC, inj_p and inj_n are plain ladder nodes.

xbias    vdd 0 en enb icore iamp idac rmsdet_bias
xcore    icore     icore     0      0      sg13_lv_nmos w=1.25u l=1u
xdacd    idac      idac      vdd    vdd    sg13_lv_pmos w=4u    l=1u
xlpf     vdd 0 enb vs_sig vs_rep
+        tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8]
+        tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+        amp_p amp_n vout vzero inj_p inj_n hold rmsdet_lpf
xamp     vdd 0 en enb iamp amp_p amp_n vout hold rmsdet_opamp
cvout    vout      0         2p
rvout    vout      0         100k
cvzero   vzero     0         1p

.control
save v(vout) v(vzero) v(vdd) v(xlpf.zleg)

* one sweep a tap: zero and 10 mV differential, the output rising
dc vdiff 0 0.01 0.01
alterparam tap = 0
reset
dc vdiff 0 0.01 0.01
alterparam tap = 15
reset
dc vdiff 0 0.01 0.01

let gain_8       = (dc1.v(vout)[1] - dc1.v(vout)[0]) / 0.01
let gain_0       = (dc2.v(vout)[1] - dc2.v(vout)[0]) / 0.01
let gain_15      = (dc3.v(vout)[1] - dc3.v(vout)[0]) / 0.01
let tap_ratio    = (gain_15 / gain_0)^(1/15)
let vzero_mv     = dc1.v(vzero)[0] * 1e3
let vzero_share  = dc1.v(vzero)[0] / dc1.v(vdd)[0]
let zleg_mv      = dc1.v(xlpf.zleg)[0] * 1e3
let zero_out_mv  = (dc1.v(vout)[0] - dc1.v(vzero)[0]) * 1e3

echo "gain_0 = $&gain_0"
echo "gain_8 = $&gain_8"
echo "gain_15 = $&gain_15"
echo "tap_ratio = $&tap_ratio"
echo "vzero_mv = $&vzero_mv"
echo "vzero_share = $&vzero_share"
echo "zleg_mv = $&zleg_mv"
echo "zero_out_mv = $&zero_out_mv"
.endc

.end
