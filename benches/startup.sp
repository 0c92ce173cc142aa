* rmsdet start-up of the reference, op-amp bias and DAC from en and from a supply ramp
.include ../ip/rmsdet.spice

* ------------------------------------------------------------------------------
* Case a: en rises at 1 us, vdd steady
* ------------------------------------------------------------------------------
Vsupply_a  sup_a   0       DC {vdd}
Rsupply_a  sup_a   vdd_a   1
Ven_a      en_src_a 0      PWL(0 0 1u 0 1.001u {vdd})
Ren_a      en_src_a en_a   1k
Xdut_a vdd_a 0 inp_a inn_a en_a 0 0 0 0 0 0 0 0 0 0 0 0 0 vout_a vzero_a rmsdet
Rsp_a      vcm_a   inp_a   100
Rsn_a      vcm_a   inn_a   100
Vcm_a      vcm_a   0       DC {vcm}
Cvout_a    vout_a  0       2p
Rvout_a    vout_a  0       100k
Cvzero_a   vzero_a 0       1p

* ------------------------------------------------------------------------------
* Case b: vdd ramps over 1 us from 0.1 us, en tied high
* ------------------------------------------------------------------------------
Vsupply_b  sup_b   0       PWL(0 0 0.1u 0 1.1u {vdd})
Rsupply_b  sup_b   vdd_b   1
Ren_b      sup_b   en_b    1k
Xdut_b vdd_b 0 inp_b inn_b en_b 0 0 0 0 0 0 0 0 0 0 0 0 0 vout_b vzero_b rmsdet
Rsp_b      vcm_b   inp_b   100
Rsn_b      vcm_b   inn_b   100
Vcm_b      vcm_b   0       DC {vcm}
Cvout_b    vout_b  0       2p
Rvout_b    vout_b  0       100k
Cvzero_b   vzero_b 0       1p

* ------------------------------------------------------------------------------
* DAC probes
* ------------------------------------------------------------------------------
* The extraction renumbers the DAC's devices, so a copy of one main piece and
* one sub-unit reads each DAC gate through a buffer, which loads neither.
* Their drains sit at the legs' 0.4 V.

Epiece_a   gpiece_a 0      xdut_a.idac    0  1
Esub_a     gsub_a   0      xdut_a.xdac.sub 0 1
Xpiece_a   dpiece_a gpiece_a vdd_a vdd_a  sg13_lv_pmos w=3.6u l=12u ng=1
Xsub_a     dsub_a   gsub_a   vdd_a vdd_a  sg13_lv_pmos w=0.3u l=4u  ng=1
Vpiece_a   dpiece_a 0      DC 0.4
Vsub_a     dsub_a   0      DC 0.4
Epiece_b   gpiece_b 0      xdut_b.idac    0  1
Esub_b     gsub_b   0      xdut_b.xdac.sub 0 1
Xpiece_b   dpiece_b gpiece_b vdd_b vdd_b  sg13_lv_pmos w=3.6u l=12u ng=1
Xsub_b     dsub_b   gsub_b   vdd_b vdd_b  sg13_lv_pmos w=0.3u l=4u  ng=1
Vpiece_b   dpiece_b 0      DC 0.4
Vsub_b     dsub_b   0      DC 0.4

* ------------------------------------------------------------------------------
* rppd beside the DAC ladder, for the DAC current times rppd
* ------------------------------------------------------------------------------
Vr         rtest   0       DC 1
Xrtest     rtest   0       0      rppd w=0.5u l=58.80u

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

.control
save @n.xdut_a.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut_a.xbias.xms5.nsg13_lv_nmos[ids]
save @n.xdut_b.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut_b.xbias.xms5.nsg13_lv_nmos[ids]
save i(vpiece_a) i(vsub_a) i(vpiece_b) i(vsub_b)
save @n.xdut_a.xbias.xms6.nsg13_lv_nmos[ids] v(xdut_a.hold) v(vdd_a)
save i(vr)

* No tone is applied, so the truncation error, not the 10 ns bound, sets the
* step at every edge.
tran 10n 6u 0 10n

* Reference (core mirror output), op-amp bias and DAC bit currents, each case.
* The op-amp's share is its bias feed from rmsdet_bias, because the drawn
* op-amp's devices are renumbered in its extraction, and its tail current
* steps by design when hold falls and its inputs change over.
let iref_a = abs(@n.xdut_a.xbias.xmo1.nsg13_lv_pmos[ids])
let iamp_a = abs(@n.xdut_a.xbias.xms5.nsg13_lv_nmos[ids])
let ibit_a = abs(i(vpiece_a))
let isub_a = abs(i(vsub_a))
let iref_b = abs(@n.xdut_b.xbias.xmo1.nsg13_lv_pmos[ids])
let iamp_b = abs(@n.xdut_b.xbias.xms5.nsg13_lv_nmos[ids])
let ibit_b = abs(i(vpiece_b))
let isub_b = abs(i(vsub_b))
let idac_a = abs(@n.xdut_a.xbias.xms6.nsg13_lv_nmos[ids])
meas tran iref_a_end avg iref_a from=5u to=6u
meas tran iamp_a_end avg iamp_a from=5u to=6u
meas tran ibit_a_end avg ibit_a from=5u to=6u
meas tran isub_a_end avg isub_a from=5u to=6u
meas tran iref_b_end avg iref_b from=5u to=6u
meas tran iamp_b_end avg iamp_b from=5u to=6u
meas tran ibit_b_end avg ibit_b from=5u to=6u
meas tran isub_b_end avg isub_b from=5u to=6u
meas tran idac_a_end avg idac_a from=5u to=6u

* Last time each current is 2 % away from its final value
let err_ref_a = abs(iref_a / iref_a_end - 1)
let err_amp_a = abs(iamp_a / iamp_a_end - 1)
let err_bit_a = abs(ibit_a / ibit_a_end - 1)
let err_sub_a = abs(isub_a / isub_a_end - 1)
let err_ref_b = abs(iref_b / iref_b_end - 1)
let err_amp_b = abs(iamp_b / iamp_b_end - 1)
let err_bit_b = abs(ibit_b / ibit_b_end - 1)
let err_sub_b = abs(isub_b / isub_b_end - 1)
meas tran t_ref_a when err_ref_a=0.02 cross=last
meas tran t_amp_a when err_amp_a=0.02 cross=last
meas tran t_piece_a when err_bit_a=0.02 cross=last
meas tran t_sub_a when err_sub_a=0.02 cross=last
meas tran t_ref_b when err_ref_b=0.02 cross=last
meas tran t_amp_b when err_amp_b=0.02 cross=last
meas tran t_piece_b when err_bit_b=0.02 cross=last
meas tran t_sub_b when err_sub_b=0.02 cross=last

* Wake hold falling through half the supply, against the DAC bit settling
let hold_frac = v(xdut_a.hold) / v(vdd_a)
meas tran t_hold_a when hold_frac=0.5 fall=last

* max(a, b) written out, since max() of ngspice takes one vector; a DAC bit
* has settled once both the main pieces and the sub-DAC have
let t_bit_a = (t_piece_a + t_sub_a + abs(t_piece_a - t_sub_a)) / 2
let t_bit_b = (t_piece_b + t_sub_b + abs(t_piece_b - t_sub_b)) / 2
let ab_a  = (t_ref_a + t_amp_a + abs(t_ref_a - t_amp_a)) / 2
let abc_a = (ab_a + t_bit_a + abs(ab_a - t_bit_a)) / 2
let ab_b  = (t_ref_b + t_amp_b + abs(t_ref_b - t_amp_b)) / 2
let abc_b = (ab_b + t_bit_b + abs(ab_b - t_bit_b)) / 2
let en_us   = (abc_a - 1u) * 1e6
let ramp_us = (abc_b - 1.1u) * 1e6
let time_us = (en_us + ramp_us + abs(en_us - ramp_us)) / 2
let ref_us  = (t_ref_a - 1u) * 1e6
let amp_us  = (t_amp_a - 1u) * 1e6
let bit_us  = (t_bit_a - 1u) * 1e6
let piece_us = (t_piece_a - 1u) * 1e6
let sub_us  = (t_sub_a - 1u) * 1e6
let hold_us = (t_hold_a - 1u) * 1e6
let bit_margin_us = hold_us - bit_us
let iref_ua = iref_a_end * 1e6
let iamp_ua = iamp_a_end * 1e6
let ibit_ua = ibit_a_end * 1e6
let isub_na = isub_a_end * 1e9
let idac_ua = idac_a_end * 1e6
let rppd_kohm = -1 / i(vr)[0] / 1e3
let idac_rppd_mv = idac_a_end / (-i(vr)[0]) * 1e3
echo "ref_us = $&ref_us"
echo "amp_us = $&amp_us"
echo "bit_us = $&bit_us"
echo "piece_us = $&piece_us"
echo "sub_us = $&sub_us"
echo "hold_us = $&hold_us"
echo "bit_margin_us = $&bit_margin_us"
echo "en_us = $&en_us"
echo "ramp_us = $&ramp_us"
echo "time_us = $&time_us"
echo "iref_ua = $&iref_ua"
echo "iamp_ua = $&iamp_ua"
echo "ibit_ua = $&ibit_ua"
echo "isub_na = $&isub_na"
echo "idac_ua = $&idac_ua"
echo "rppd_kohm = $&rppd_kohm"
echo "idac_rppd_mv = $&idac_rppd_mv"
.endc
.end
