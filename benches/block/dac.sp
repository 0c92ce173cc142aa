* rmsdet_dac block testbench
* ==============================================================================
* dac.sp -- offset DAC current and steps around the top bit
* ==============================================================================
* header.spice in the run folder holds the models, .temp, vdd and vsource (the
* squarer source-node level).

.include header.spice
.include ../../ip/rmsdet_bias.spice
.include ../../ip/rmsdet_dac.spice
.include ../../ip/rmsdet_lpf.spice
.include ../../ip/rmsdet_opamp.spice

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* code is offset binary, as on the ofs pins. Bit k steers into inj_p when set.

.param rsource = 2k
.param code    = 256

* The logic turns |2 code - 511| units on, into the p leg from code 256 up.
.param sign = 'floor(code/256)'
.param size = 'abs(2*code - 511)'
.param b8 = 'floor(size/256) - 2*floor(size/512)'
.param b7 = 'floor(size/128) - 2*floor(size/256)'
.param b6 = 'floor(size/64)  - 2*floor(size/128)'
.param b5 = 'floor(size/32)  - 2*floor(size/64)'
.param b4 = 'floor(size/16)  - 2*floor(size/32)'
.param b3 = 'floor(size/8)   - 2*floor(size/16)'
.param b2 = 'floor(size/4)   - 2*floor(size/8)'
.param b1 = 'floor(size/2)   - 2*floor(size/4)'
.param b0 = 'size            - 2*floor(size/2)'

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
* Steering gates through 1 kOhm, active low
* ------------------------------------------------------------------------------

vp8      gp8       0         {vdd*(1-sign*b8)}
rp8      gp8       dac_p_n[8] 1k
vn8      gn8       0         {vdd*(1-(1-sign)*b8)}
rn8      gn8       dac_n_n[8] 1k
vp7      gp7       0         {vdd*(1-sign*b7)}
rp7      gp7       dac_p_n[7] 1k
vn7      gn7       0         {vdd*(1-(1-sign)*b7)}
rn7      gn7       dac_n_n[7] 1k
vp6      gp6       0         {vdd*(1-sign*b6)}
rp6      gp6       dac_p_n[6] 1k
vn6      gn6       0         {vdd*(1-(1-sign)*b6)}
rn6      gn6       dac_n_n[6] 1k
vp5      gp5       0         {vdd*(1-sign*b5)}
rp5      gp5       dac_p_n[5] 1k
vn5      gn5       0         {vdd*(1-(1-sign)*b5)}
rn5      gn5       dac_n_n[5] 1k
vp4      gp4       0         {vdd*(1-sign*b4)}
rp4      gp4       dac_p_n[4] 1k
vn4      gn4       0         {vdd*(1-(1-sign)*b4)}
rn4      gn4       dac_n_n[4] 1k
vp3      gp3       0         {vdd*(1-sign*b3)}
rp3      gp3       dac_p_n[3] 1k
vn3      gn3       0         {vdd*(1-(1-sign)*b3)}
rn3      gn3       dac_n_n[3] 1k
vp2      gp2       0         {vdd*(1-sign*b2)}
rp2      gp2       dac_p_n[2] 1k
vn2      gn2       0         {vdd*(1-(1-sign)*b2)}
rn2      gn2       dac_n_n[2] 1k
vp1      gp1       0         {vdd*(1-sign*b1)}
rp1      gp1       dac_p_n[1] 1k
vn1      gn1       0         {vdd*(1-(1-sign)*b1)}
rn1      gn1       dac_n_n[1] 1k
vp0      gp0       0         {vdd*(1-sign*b0)}
rp0      gp0       dac_p_n[0] 1k
vn0      gn0       0         {vdd*(1-(1-sign)*b0)}
rn0      gn0       dac_n_n[0] 1k

* ------------------------------------------------------------------------------
* Bias and DAC
* ------------------------------------------------------------------------------
* The core's tail diode is replaced by the NMOS diode of bias.sp. The 0 V
* sources read the current into each leg.

xbias    vdd 0 en enb icore iamp idac rmsdet_bias
xcore    icore     icore     0      0      sg13_lv_nmos w=1.25u l=1u
xdac     vdd 0 en idac
+        dac_p_n[8] dac_p_n[7] dac_p_n[6] dac_p_n[5] dac_p_n[4] dac_p_n[3] dac_p_n[2] dac_p_n[1] dac_p_n[0]
+        dac_n_n[8] dac_n_n[7] dac_n_n[6] dac_n_n[5] dac_n_n[4] dac_n_n[3] dac_n_n[2] dac_n_n[1] dac_n_n[0]
+        out_p out_n rmsdet_dac
vip      out_p     inj_p     0
vin      out_n     inj_n     0

* ------------------------------------------------------------------------------
* Next stage: difference network at tap 8, op-amp and rated loads
* ------------------------------------------------------------------------------
* Both source nodes sit at vsource behind the squarer's 1/(2 gm).

vsrc     src       0         {vsource}
rsig     src       vs_sig    {rsource}
rrep     src       vs_rep    {rsource}
vtapon   tapon_src 0         {vdd}
rtapon   tapon_src tap_on    1k
vtapoff  tapoff_src 0        0
rtapoff  tapoff_src tap_off  1k
xlpf     vdd 0 enb vs_sig vs_rep
+        tap_off tap_off tap_off tap_off tap_off tap_off tap_off tap_on
+        tap_off tap_off tap_off tap_off tap_off tap_off tap_off tap_off
+        amp_p amp_n vout vzero inj_p inj_n hold rmsdet_lpf
xamp     vdd 0 en enb iamp amp_p amp_n vout hold rmsdet_opamp
cvout    vout      0         2p
rvout    vout      0         100k
cvzero   vzero     0         1p

.control
* one operating point a code: 382 to 385 around the top bit of the
* magnitude, then full scale
let codes = vector(5) + 382
let codes[4] = 511
let count = length(codes)
let index = 0
let cur_p = vector(5)
let cur_n = vector(5)
let outs  = vector(5)
while index < count
  let now = codes[index]
  alterparam code = $&now
  reset
  op
  let cur_p[index] = i(vip)
  let cur_n[index] = i(vin)
  let outs[index]  = v(vout)
  let index = index + 1
end

* steps in vout and in the inj_p current; the magnitude's top bit moves at
* 383 to 384, from 255 units to 257
let total_ua        = (cur_p[4] + cur_n[4]) * 1e6
let unit_na         = (cur_p[3] - cur_p[2] + cur_p[1] - cur_p[0]) / 4 * 1e9
let step_below_mv   = (outs[1] - outs[0]) * 1e3
let step_msb_mv     = (outs[2] - outs[1]) * 1e3
let step_above_mv   = (outs[3] - outs[2]) * 1e3
let msb_dnl_lsb     = 2 * step_msb_mv / (step_below_mv + step_above_mv) - 1
let vzero_mv        = v(vzero) * 1e3

echo "total_ua = $&total_ua"
echo "unit_na = $&unit_na"
echo "step_below_mv = $&step_below_mv"
echo "step_msb_mv = $&step_msb_mv"
echo "step_above_mv = $&step_above_mv"
echo "msb_dnl_lsb = $&msb_dnl_lsb"
echo "vzero_mv = $&vzero_mv"
.endc

.end
