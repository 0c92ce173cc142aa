* ==============================================================================
* rmsdet.spice -- rmsdet true-power detector, top level
* ==============================================================================

.include rmsdet_bias.spice
.include rmsdet_core.spice
.include rmsdet_cmsense.spice
.include rmsdet_opamp.spice
.include rmsdet_lpf.spice
.include rmsdet_dac.spice
.include ../build/ctrl/rmsdet_ctrl.spice

.subckt rmsdet vdd vss inp inn en
+ gain[3] gain[2] gain[1] gain[0]
+ ofs[8] ofs[7] ofs[6] ofs[5] ofs[4] ofs[3] ofs[2] ofs[1] ofs[0]
+ vout vzero

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
Xctrl   en gain[3] gain[2] gain[1] gain[0]
+       ofs[8] ofs[7] ofs[6] ofs[5] ofs[4] ofs[3] ofs[2] ofs[1] ofs[0]
+       en_on en_off
+       tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8]
+       tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+       dac_p_n[8] dac_p_n[7] dac_p_n[6] dac_p_n[5] dac_p_n[4] dac_p_n[3] dac_p_n[2] dac_p_n[1] dac_p_n[0]
+       dac_n_n[8] dac_n_n[7] dac_n_n[6] dac_n_n[5] dac_n_n[4] dac_n_n[3] dac_n_n[2] dac_n_n[1] dac_n_n[0]
+       vdd vss rmsdet_ctrl

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
Xbias   vdd vss en_on en_off icore iamp idac rmsdet_bias
Xcm     inp inn vcm vss rmsdet_cmsense
Xcore   vdd vss en_off inp inn vcm icore vs_sig vs_rep rmsdet_core
Xlpf    vdd vss en_off vs_sig vs_rep
+       tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8]
+       tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+       amp_p amp_n vout vzero inj_p inj_n hold rmsdet_lpf
Xamp    vdd vss en_on en_off iamp amp_p amp_n vout hold rmsdet_opamp
Xdac    vdd vss en_on idac
+       dac_p_n[8] dac_p_n[7] dac_p_n[6] dac_p_n[5] dac_p_n[4] dac_p_n[3] dac_p_n[2] dac_p_n[1] dac_p_n[0]
+       dac_n_n[8] dac_n_n[7] dac_n_n[6] dac_n_n[5] dac_n_n[4] dac_n_n[3] dac_n_n[2] dac_n_n[1] dac_n_n[0]
+       inj_p inj_n rmsdet_dac

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The nets of the op-amp, the DAC and the common-mode sense are carried by
* their extractions. The loads left are the routes between the other blocks,
* before layout: about 0.1 fF/um of Metal2 over the run lengths of the
* floorplan.
Cwire_vs_sig   vs_sig  vss  20f
Cwire_vs_rep   vs_rep  vss  20f
Cwire_icore    icore   vss  15f
Cwire_vout     vout    vss  10f
Cwire_vzero    vzero   vss  10f

.ends rmsdet
