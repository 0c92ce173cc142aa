* ==============================================================================
* rmsdet_lpf.spice -- difference network, gain taps, averaging, vzero
* ==============================================================================

.subckt rmsdet_lpf vdd vss en_off vs_sig vs_rep
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8]
+ tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ amp_p amp_n vout vzero inj_p inj_n hold

* Each leg runs from its source node through R1 (ripple section, fixed part
* and the tap section) and R2 to its far end: vout for the inverting leg, the
* leg divider for the non-inverting one. Tap k leaves R1_k between the source
* node and the op-amp input, and the gain is R2_k/(R1_k + 1/(2 gm)), with
* 1/(2 gm) near 2 kOhm. R1_k = (Rtot - G_k 2k)/(1 + G_k) for Rtot = 312 kOhm,
* G_8 = 25.8 and G_k = G_8 1.0302^(k-8), so the codes step in equal ratios.
* rppd lengths include the contact resistance of each end.

* ------------------------------------------------------------------------------
* Non-inverting leg
* ------------------------------------------------------------------------------
XRFp    vs_sig   nf_p     vss               rppd         w=1u     l=11.41u            ; 3 kOhm ripple section
XCFp    nf_p     vss                        cap_cmim     w=36.5u  l=36.5u             ; 2 pF, pole near 16 MHz with 1/(2 gm)
XR1p    nf_p     tp15     vss               rppd         w=1u     l=17.56u            ; 4.58 kOhm up to the top tap
XSp15   tp15     tp14     vss               rppd         w=2u     l=1.90u
XSp14   tp14     tp13     vss               rppd         w=2u     l=1.96u
XSp13   tp13     tp12     vss               rppd         w=2u     l=2.02u
XSp12   tp12     tp11     vss               rppd         w=2u     l=2.09u
XSp11   tp11     tp10     vss               rppd         w=2u     l=2.15u
XSp10   tp10     tp9      vss               rppd         w=2u     l=2.22u
XSp9    tp9      tp8      vss               rppd         w=2u     l=2.29u
XSp8    tp8      tp7      vss               rppd         w=2u     l=2.36u
XSp7    tp7      tp6      vss               rppd         w=2u     l=2.44u
XSp6    tp6      tp5      vss               rppd         w=2u     l=2.51u
XSp5    tp5      tp4      vss               rppd         w=2u     l=2.59u
XSp4    tp4      tp3      vss               rppd         w=2u     l=2.67u
XSp3    tp3      tp2      vss               rppd         w=2u     l=2.75u
XSp2    tp2      tp1      vss               rppd         w=2u     l=2.83u
XSp1    tp1      tp0      vss               rppd         w=2u     l=2.92u
XR2Ap   tp0      inj_p    vss               rppd         w=0.5u   l=530u              ; 269 kOhm
XR2Bp   inj_p    zleg     vss               rppd         w=0.5u   l=14.49u            ; 7.5 kOhm, plus the 22.5 kOhm divider is 30 kOhm
XC2p    tp0      vss                        cap_cmim     w=31.6u  l=31.6u             ; 1.5 pF, tau = 0.45 us with R2 and the divider

* ------------------------------------------------------------------------------
* Inverting leg
* ------------------------------------------------------------------------------
XRFn    vs_rep   nf_n     vss               rppd         w=1u     l=11.41u            ; 3 kOhm ripple section
XCFn    nf_n     vss                        cap_cmim     w=36.5u  l=36.5u             ; 2 pF, pole near 16 MHz with 1/(2 gm)
XR1n    nf_n     tn15     vss               rppd         w=1u     l=17.56u            ; 4.58 kOhm up to the top tap
XSn15   tn15     tn14     vss               rppd         w=2u     l=1.90u
XSn14   tn14     tn13     vss               rppd         w=2u     l=1.96u
XSn13   tn13     tn12     vss               rppd         w=2u     l=2.02u
XSn12   tn12     tn11     vss               rppd         w=2u     l=2.09u
XSn11   tn11     tn10     vss               rppd         w=2u     l=2.15u
XSn10   tn10     tn9      vss               rppd         w=2u     l=2.22u
XSn9    tn9      tn8      vss               rppd         w=2u     l=2.29u
XSn8    tn8      tn7      vss               rppd         w=2u     l=2.36u
XSn7    tn7      tn6      vss               rppd         w=2u     l=2.44u
XSn6    tn6      tn5      vss               rppd         w=2u     l=2.51u
XSn5    tn5      tn4      vss               rppd         w=2u     l=2.59u
XSn4    tn4      tn3      vss               rppd         w=2u     l=2.67u
XSn3    tn3      tn2      vss               rppd         w=2u     l=2.75u
XSn2    tn2      tn1      vss               rppd         w=2u     l=2.83u
XSn1    tn1      tn0      vss               rppd         w=2u     l=2.92u
XR2An   tn0      inj_n    vss               rppd         w=0.5u   l=530u              ; 269 kOhm
XR2Bn   inj_n    vout     vss               rppd         w=0.5u   l=58.80u            ; 30 kOhm, DAC current to vout
XC2n    tn0      vout                       cap_cmim     w=31.6u  l=31.6u             ; 1.5 pF, tau = 0.45 us with R2

* ------------------------------------------------------------------------------
* Gain taps
* ------------------------------------------------------------------------------
* The op-amp inputs draw no current, so the switches carry none and their
* resistance drops out of the gain.
XTP15   tp15     tap[15]  bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP14   tp14     tap[14]  bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP13   tp13     tap[13]  bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP12   tp12     tap[12]  bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP11   tp11     tap[11]  bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP10   tp10     tap[10]  bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP9    tp9      tap[9]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP8    tp8      tap[8]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP7    tp7      tap[7]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP6    tp6      tap[6]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP5    tp5      tap[5]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP4    tp4      tap[4]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP3    tp3      tap[3]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP2    tp2      tap[2]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP1    tp1      tap[1]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTP0    tp0      tap[0]   bus_p    vss      sg13_lv_nmos w=2u     l=0.13u
XTN15   tn15     tap[15]  bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN14   tn14     tap[14]  bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN13   tn13     tap[13]  bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN12   tn12     tap[12]  bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN11   tn11     tap[11]  bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN10   tn10     tap[10]  bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN9    tn9      tap[9]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN8    tn8      tap[8]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN7    tn7      tap[7]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN6    tn6      tap[6]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN5    tn5      tap[5]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN4    tn4      tap[4]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN3    tn3      tap[3]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN2    tn2      tap[2]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN1    tn1      tap[1]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u
XTN0    tn0      tap[0]   bus_n    vss      sg13_lv_nmos w=2u     l=0.13u

* ------------------------------------------------------------------------------
* Power-down and wake
* ------------------------------------------------------------------------------
* C2p returns to vss, not to zleg, so that both legs average over the same
* R2 C2 span, divider included, and the DAC's common current cancels while
* it ramps up after en.
*
* While the op-amp wakes (hold high), its inputs leave the tap buses and it
* runs as a follower of vzero, so C2n charges to its zero-reading state
* through the network. vout can lift by 0.16 V in the first 50 ns and then
* sits near vss while the first stage slews into the Miller capacitance, up to
* 0.45 us after en; it is within 2 mV of vzero before hold falls. The inputs
* then return to the buses, break before make, at nearly equal potentials,
* and the reading rises from within a few mV of zero.
XDCp    tp0      en_off   vss      vss      sg13_lv_nmos w=1u     l=0.13u
XDCn    tn0      en_off   vss      vss      sg13_lv_nmos w=1u     l=0.13u
XRSP    bus_p    run      amp_p    vss      sg13_lv_nmos w=2u     l=0.13u
XRSN    bus_n    run      amp_n    vss      sg13_lv_nmos w=2u     l=0.13u
XHSP    vzero    hold     amp_p    vss      sg13_lv_nmos w=1u     l=0.13u             ; pair gate on vzero: no DC load, but a 30 to 60 mV lift 0.1 us after en
XHSN    vout     hold     amp_n    vss      sg13_lv_nmos w=1u     l=0.13u
XIRP    run      hold     vdd      vdd      sg13_lv_pmos w=0.5u   l=2u                ; slow, so run lags hold
XIRN    run      hold     vss      vss      sg13_lv_nmos w=0.5u   l=2u

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* Two equal dividers at vdd/4 with 22.5 kOhm Thevenin resistance. One feeds
* the non-inverting leg and carries its current; the other drives the vzero
* pin with no load, so vout - vzero sees only the open-circuit level.
XDTL    dtl      en_off   vdd      vdd      sg13_lv_pmos w=4u     l=0.13u
XRTL    dtl      zleg     vss               rppd         w=0.5u   l=176.96u           ; 90 kOhm
XRBL    zleg     vss      vss               rppd         w=0.5u   l=58.80u            ; 30 kOhm
XDPL    zleg     en_off   vss      vss      sg13_lv_nmos w=1u     l=0.13u

XDTZ    dtz      en_off   vdd      vdd      sg13_lv_pmos w=4u     l=0.13u
XRTZ    dtz      vzero    vss               rppd         w=0.5u   l=176.96u           ; 90 kOhm
XRBZ    vzero    vss      vss               rppd         w=0.5u   l=58.80u            ; 30 kOhm
XDPZ    vzero    en_off   vss      vss      sg13_lv_nmos w=1u     l=0.13u

.ends rmsdet_lpf
