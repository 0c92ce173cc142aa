* rmsdet_core block testbench
* ==============================================================================
* core.sp -- squarer law, steering and tail headroom
* ==============================================================================
* header.spice in the run folder holds the models, .temp, vdd and vcm.

.include header.spice
.include ../../ip/rmsdet_bias.spice
.include ../../ip/rmsdet_cmsense.spice
.include ../../ip/rmsdet_core.spice
.include ../../ip/rmsdet_lpf.spice
.include ../../ip/rmsdet_opamp.spice

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

* ------------------------------------------------------------------------------
* Squarer front end
* ------------------------------------------------------------------------------
* Source resistors, common-mode sense, squarer and its own bias. The DAC
* reference diode is replaced by the PMOS diode of bias.sp.

.subckt front vdd en enb sp sn vs_sig vs_rep iamp
rsp      sp        inp       100
rsn      sn        inn       100
xbias    vdd 0 en enb icore iamp idac rmsdet_bias
xdacd    idac      idac      vdd    vdd    sg13_lv_pmos w=4u l=1u
xcm      inp inn vcm 0 rmsdet_cmsense
xcore    vdd 0 enb inp inn vcm icore vs_sig vs_rep rmsdet_core
.ends front

* ------------------------------------------------------------------------------
* Supply, enables and gain tap
* ------------------------------------------------------------------------------
* Tap 0, the lowest gain, keeps vout inside its swing at 200 mV DC.

vsup     supply    0         {vdd}
rsup     supply    vdd       1
ven      en_src    0         {vdd}
ren      en_src    en        1k
venb     enb_src   0         0
renb     enb_src   enb       1k
vtapon   tapon_src 0         {vdd}
rtapon   tapon_src tap_on    1k
vtapoff  tapoff_src 0        0
rtapoff  tapoff_src tap_off  1k

* ------------------------------------------------------------------------------
* Differential input about vcm
* ------------------------------------------------------------------------------

vcm      cm        0         {vcm}
vdiff    diff      0         0
esp      sp        cm        diff   0      0.5
esn      sn        cm        diff   0      -0.5

* ------------------------------------------------------------------------------
* Copy a: loaded by the next stage
* ------------------------------------------------------------------------------
* Difference network at tap 0, op-amp and the rated loads.

xa       vdd en enb sp sn vs_sig vs_rep iamp front
xlpf     vdd 0 enb vs_sig vs_rep
+        tap_off tap_off tap_off tap_off tap_off tap_off tap_off tap_off
+        tap_off tap_off tap_off tap_off tap_off tap_off tap_off tap_on
+        amp_p amp_n vout vzero inj_p inj_n hold rmsdet_lpf
xamp     vdd 0 en enb iamp amp_p amp_n vout hold rmsdet_opamp
cvout    vout      0         2p
rvout    vout      0         100k
cvzero   vzero     0         1p

* ------------------------------------------------------------------------------
* Copy o: open squarer outputs
* ------------------------------------------------------------------------------
* The network's 1/(2 gm) loading would otherwise show in the squarer law. Each
* output keeps its wire load, and the op-amp bias diode of bias.sp takes iamp.

xo       vdd en enb sp sn vs_sig_o vs_rep_o iamp_o front
cwsig    vs_sig_o  0         20f
cwrep    vs_rep_o  0         20f
xampd    iamp_o    iamp_o    vdd    vdd    sg13_lv_pmos w=4u l=1u

.control
save v(vs_sig) v(vs_rep) v(vs_sig_o) v(vs_rep_o) v(vout) v(vzero)
save @n.xa.xcore.xms2.nsg13_lv_nmos[ids]
save @n.xa.xcore.xts.nsg13_lv_nmos[ids] @n.xa.xcore.xts.nsg13_lv_nmos[vdss]
save @n.xa.xcore.xtr.nsg13_lv_nmos[vdss]
dc vdiff -0.2 0.2 0.1

* open squarer output against zero input, points -200 to 200 mV
let sq     = v(vs_sig_o) - v(vs_rep_o)
let sq_net = sq - sq[2]
let sq_0_mv      = sq[2] * 1e3
let sq_100_mv    = sq_net[3] * 1e3
let sq_200_mv    = sq_net[4] * 1e3
let sq_m100_mv   = sq_net[1] * 1e3
let sq_m200_mv   = sq_net[0] * 1e3

* law at 200 against 100 mV, and the overdrive that the law implies; the two
* signs are summed to drop the offset's linear term
let law_200_db   = 10 * log10((sq_net[4] + sq_net[0]) / (4 * (sq_net[3] + sq_net[1])))
let vov_mv       = 1e3 * 0.01 / (4 * (sq_net[3] + sq_net[1]))
let steer_mv     = sqrt(2) * vov_mv

* loaded copy: weaker pair device at +200 mV, as a share of its zero-input current
let ims2         = @n.xa.xcore.xms2.nsg13_lv_nmos[ids]
let weak_200     = ims2[4] / ims2[2]

* loaded copy: reading at tap 0 and the K that it gives
let reading      = v(vout) - v(vzero)
let k_tap0       = (reading[3] + reading[1] - 2 * reading[2]) / 2 / 0.01
let vout_200_v   = v(vout)[4]

* loaded copy at zero input: source nodes over the tails' saturation voltage
let vdss_sig     = @n.xa.xcore.xts.nsg13_lv_nmos[vdss]
let vdss_rep     = @n.xa.xcore.xtr.nsg13_lv_nmos[vdss]
let itail        = @n.xa.xcore.xts.nsg13_lv_nmos[ids]
let vs_sig_mv    = v(vs_sig)[2] * 1e3
let vs_rep_mv    = v(vs_rep)[2] * 1e3
let tail_sig_mv  = (v(vs_sig)[2] - vdss_sig[2]) * 1e3
let tail_rep_mv  = (v(vs_rep)[2] - vdss_rep[2]) * 1e3
let tail_ua      = itail[2] * 1e6

echo "sq_0_mv = $&sq_0_mv"
echo "sq_100_mv = $&sq_100_mv"
echo "sq_200_mv = $&sq_200_mv"
echo "sq_m100_mv = $&sq_m100_mv"
echo "sq_m200_mv = $&sq_m200_mv"
echo "law_200_db = $&law_200_db"
echo "vov_mv = $&vov_mv"
echo "steer_mv = $&steer_mv"
echo "weak_200 = $&weak_200"
echo "k_tap0 = $&k_tap0"
echo "vout_200_v = $&vout_200_v"
echo "vs_sig_mv = $&vs_sig_mv"
echo "vs_rep_mv = $&vs_rep_mv"
echo "tail_sig_mv = $&tail_sig_mv"
echo "tail_rep_mv = $&tail_rep_mv"
echo "tail_ua = $&tail_ua"
.endc

.end
