* ==============================================================================
* rmsdet_dac.spice -- 9-bit binary-weighted offset DAC, steered
* ==============================================================================

.subckt rmsdet_dac vdd vss en_on idac
+ dac_p_n[8] dac_p_n[7] dac_p_n[6] dac_p_n[5] dac_p_n[4] dac_p_n[3] dac_p_n[2] dac_p_n[1] dac_p_n[0]
+ dac_n_n[8] dac_n_n[7] dac_n_n[6] dac_n_n[5] dac_n_n[4] dac_n_n[3] dac_n_n[2] dac_n_n[1] dac_n_n[0]
+ inj_p inj_n

* The unit is 35 nA at typical, entering each leg 30 kOhm from its far end,
* so one code is about 2.1 mV at vout and the range stays above 16 mV at the
* squarer at ff and 85 C. The logic turns |2 code - 511| units on, all into
* one leg, and the rest off, so a leg carries only the current that the code
* needs. Steering every unit into one leg or the other lifted the vout-side
* injection node by half the total and left its bit sources 88 mV of
* headroom at 1.08 V for a part trimmed to code 210
* (doc/failures/dac-leg-compliance.md).
* The extraction gives one device a finger, so 511 unit fingers would double
* every detector run. Bits 4 to 8 are pieces of 16 units, 3.6u/12u each, and
* bits 0 to 3 come from a sub-DAC that two more pieces feed through an NMOS
* mirror. The sources and mirrors are 87 fingers, where unit fingers took 639.
* Every finger of one mirror has the same width, because a 0.3u finger
* carries 18 to 60 % more current per W/L than a 4.8u one
* (doc/failures/dac-pieces.md).

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* Five 3.6u/1.875u fingers, the W/L of 32 pieces. A 3u diode let the unit
* drift 0.3 % lower at -40 C and 0.16 % higher at 85 C than the unit array
* did, against the bias block's correction, and the correction then drifted
* +2.04 % at ss, bcs passives and 85 C; at 1.875u it stays within 1.81 %.
* The pieces are 3.6u/12u rather than 4.8u/16u, because the wide fingers
* need more Vsg than the 0.3u units they replace and the gate, held at vdd in
* power-down, then slews further at wake.
XDD     idac    idac    vdd     vdd  sg13_lv_pmos w=18u    l=1.875u ng=5
XDOFF   idac    en_on   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the sources off in power-down

* ------------------------------------------------------------------------------
* Sub-DAC
* ------------------------------------------------------------------------------
* XBF is two pieces, 32 units, mirrored 1:1 into the sub-diode of 32
* fingers of the sub-units' own size, so the sub-units take a unit each. The
* sub gate only starts to slew once the feed is up, so the sub-units are
* 0.3u/4u and 32 units of current charge it; the sub-DAC then settles with
* the main pieces at wake. The NMOS pair is long for strong
* inversion, because the output's Vds is vdd - Vsg and the diode's is Vgs;
* XNM is 1.2 % longer to centre the difference over the corners.
XBF     feed    idac    vdd     vdd  sg13_lv_pmos w=7.2u   l=12u  ng=2
XNF     feed    feed    vss     vss  sg13_lv_nmos w=0.6u   l=16u  ng=1
XNM     sub     feed    vss     vss  sg13_lv_nmos w=0.6u   l=16.2u ng=1
XSD     sub     sub     vdd     vdd  sg13_lv_pmos w=9.6u   l=4u   ng=32
XSOFF   sub     en_on   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the sub-units off in power-down

* ------------------------------------------------------------------------------
* Bits
* ------------------------------------------------------------------------------
* The upper three switches are widened so that their Vsg, and so the Vds of
* their sources, stays near that of the lower bits. With 0.5u switches the MSB
* source lost enough Vds at ss, 1.08 V and -40 C to give -0.52 LSB of DNL.
XB8      c8      idac    vdd     vdd  sg13_lv_pmos w=57.6u  l=12u  ng=16
XSP8     c8      dac_p_n[8] inj_p   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XSN8     c8      dac_n_n[8] inj_n   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XB7      c7      idac    vdd     vdd  sg13_lv_pmos w=28.8u  l=12u  ng=8
XSP7     c7      dac_p_n[7] inj_p   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XSN7     c7      dac_n_n[7] inj_n   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XB6      c6      idac    vdd     vdd  sg13_lv_pmos w=14.4u  l=12u  ng=4
XSP6     c6      dac_p_n[6] inj_p   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XSN6     c6      dac_n_n[6] inj_n   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XB5      c5      idac    vdd     vdd  sg13_lv_pmos w=7.2u   l=12u  ng=2
XSP5     c5      dac_p_n[5] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN5     c5      dac_n_n[5] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB4      c4      idac    vdd     vdd  sg13_lv_pmos w=3.6u   l=12u  ng=1
XSP4     c4      dac_p_n[4] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN4     c4      dac_n_n[4] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB3      c3      sub     vdd     vdd  sg13_lv_pmos w=2.4u   l=4u   ng=8
XSP3     c3      dac_p_n[3] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN3     c3      dac_n_n[3] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB2      c2      sub     vdd     vdd  sg13_lv_pmos w=1.2u   l=4u   ng=4
XSP2     c2      dac_p_n[2] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN2     c2      dac_n_n[2] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB1      c1      sub     vdd     vdd  sg13_lv_pmos w=0.6u   l=4u   ng=2
XSP1     c1      dac_p_n[1] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN1     c1      dac_n_n[1] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB0      c0      sub     vdd     vdd  sg13_lv_pmos w=0.3u   l=4u   ng=1
XSP0     c0      dac_p_n[0] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN0     c0      dac_n_n[0] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

.ends rmsdet_dac
