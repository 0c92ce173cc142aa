* ==============================================================================
* rmsdet_dac.spice -- 9-bit binary-weighted offset DAC, steered
* ==============================================================================

.subckt rmsdet_dac vdd vss en_on idac
+ dac_p_n[8] dac_p_n[7] dac_p_n[6] dac_p_n[5] dac_p_n[4] dac_p_n[3] dac_p_n[2] dac_p_n[1] dac_p_n[0]
+ dac_n_n[8] dac_n_n[7] dac_n_n[6] dac_n_n[5] dac_n_n[4] dac_n_n[3] dac_n_n[2] dac_n_n[1] dac_n_n[0]
+ inj_p inj_n

* The unit is 34 nA at typical, entering each leg 30 kOhm from its far end,
* so one code is 2.1 mV at vout and the range stays above 16 mV at the
* squarer at ff and 85 C. The logic turns |2 code - 511| units on, all into
* one leg, and the rest off, so a leg carries only the current that the code
* needs. Steering every unit into one leg or the other lifted the vout-side
* injection node by half the total and left its bit sources 88 mV of
* headroom at 1.08 V for a part trimmed to code 210
* (doc/failures/dac-leg-compliance.md).
* Unit 0.3u/16u (4.8 um2) sits near gm/I = 10, for about 1 % one sigma a unit
* and 0.24 LSB one sigma at the MSB transition. Bit k is 2^k unit fingers.

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* The diode has the W/L of 512 units at a quarter of their length, so it takes
* the 17.5 uA of the bias block with a sixteenth of their gate area. Its
* mismatch is common to every bit and trims out, and the 4u to 16u length
* ratio moves the mirror by under 0.3 % over corners and temperature. The gate
* then holds 511 units and a 154 um2 diode, and one bit settles within 2 %
* before the wake hold ends at every corner.
XDD     idac    idac    vdd     vdd  sg13_lv_pmos w=38.4u  l=4u   ng=128
XDOFF   idac    en_on   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the sources off in power-down

* ------------------------------------------------------------------------------
* Bits
* ------------------------------------------------------------------------------
* The upper three switches are widened so that their Vsg, and so the Vds of
* their sources, stays near that of the lower bits. With 0.5u switches the MSB
* source lost enough Vds at ss, 1.08 V and -40 C to give -0.52 LSB of DNL.
XB8      c8      idac    vdd     vdd  sg13_lv_pmos w=76.8u  l=16u  ng=256
XSP8     c8      dac_p_n[8] inj_p   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XSN8     c8      dac_n_n[8] inj_n   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1
XB7      c7      idac    vdd     vdd  sg13_lv_pmos w=38.4u  l=16u  ng=128
XSP7     c7      dac_p_n[7] inj_p   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XSN7     c7      dac_n_n[7] inj_n   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XB6      c6      idac    vdd     vdd  sg13_lv_pmos w=19.2u  l=16u  ng=64
XSP6     c6      dac_p_n[6] inj_p   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XSN6     c6      dac_n_n[6] inj_n   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XB5      c5      idac    vdd     vdd  sg13_lv_pmos w=9.6u   l=16u  ng=32
XSP5     c5      dac_p_n[5] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN5     c5      dac_n_n[5] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB4      c4      idac    vdd     vdd  sg13_lv_pmos w=4.8u   l=16u  ng=16
XSP4     c4      dac_p_n[4] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN4     c4      dac_n_n[4] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB3      c3      idac    vdd     vdd  sg13_lv_pmos w=2.4u   l=16u  ng=8
XSP3     c3      dac_p_n[3] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN3     c3      dac_n_n[3] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB2      c2      idac    vdd     vdd  sg13_lv_pmos w=1.2u   l=16u  ng=4
XSP2     c2      dac_p_n[2] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN2     c2      dac_n_n[2] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB1      c1      idac    vdd     vdd  sg13_lv_pmos w=0.6u   l=16u  ng=2
XSP1     c1      dac_p_n[1] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN1     c1      dac_n_n[1] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XB0      c0      idac    vdd     vdd  sg13_lv_pmos w=0.3u   l=16u  ng=1
XSP0     c0      dac_p_n[0] inj_p   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XSN0     c0      dac_n_n[0] inj_n   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

.ends rmsdet_dac
