* ==============================================================================
* rmsdet_opamp.spice -- two-stage Miller op-amp, PMOS input, power-down
* ==============================================================================
* The first stage is a folded cascode. A simple NMOS mirror load cannot reach
* 70 dB here, because an lv NMOS at 0.3 V of Vds has an Early voltage of 2 to
* 4 V. The PMOS output stage matches the top mirror, so the first-stage output
* sits at the mirror's own diode voltage and the systematic offset stays small.
*
* While hold is high the op-amp wakes as a follower of vzero, a loop with 27
* times the feedback factor of the running one. For that loop 1.8 pF joins the
* Miller capacitor. The output stage runs at 45 uA in both modes, for the gm
* that the follower's second pole needs at fast corners: switched off as hold
* fell, its extra sink kicked vout by 45 mV while the inputs changed over.

.subckt rmsdet_opamp vdd vss en enb ibias inp inn out hold

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Currents are given for 5 uA in ibias; rmsdet_bias delivers 4.7 uA at tt.
* PMOS sources share one 2u/1u finger, 2.5 uA a finger. The NMOS branch
* carries 10 uA so that vsink, which drives the sink rows, still settles
* before hold falls at wake: at 5 uA the follower settles 0.13 us later at
* fast and 85 C.

XMPB   ibias  ibias  vdd    vdd   sg13_lv_pmos w=4u   l=1u ng=2   ; diode, 5 uA
XMPT   tail   ibias  vdd    vdd   sg13_lv_pmos w=16u  l=1u ng=8   ; tail, 20 uA
XMPX   vcasn  ibias  vdd    vdd   sg13_lv_pmos w=8u   l=1u ng=4   ; NMOS bias branch, 10 uA
XRB    vcasn  vsink  vss          rppd         w=1u   l=69u       ; 18k, cascode gate 0.18 V over sink gate
XMNB   vsink  vsink  vss    vss   sg13_lv_nmos w=4u   l=3u  ng=2  ; 2 sink units, long for low gm and noise

* ------------------------------------------------------------------------------
* Input pair and folded cascode
* ------------------------------------------------------------------------------
* inn drives the diode side of the top mirror, inp the output side.
*
* The sinks and the mirror are sized for the offset left after the 27 C trim,
* which the offset DAC does not follow over temperature. Each sink is two rows
* of six sink units in series, which keeps the current and gm of three units at
* four times their area. The mirror is wide to stay near weak inversion, where
* its share of the offset moves less with temperature.
*
* The pair, the sinks and the mirror are written as the units they are drawn
* from, one instance a unit. The kit draws its width and length mismatch once
* for each instance whatever its size, so one large instance would carry a
* single full draw, whose current-factor error gives an offset proportional to
* absolute temperature that the 27 C trim cannot follow; ten pair units a side
* average it. Threshold and mobility mismatch scale with area and do not change
* with the split. With the tail left floating in power-down, a pair in units
* stopped the op-amp bench's wake with a time step too small on the tail node
* (doc/failures/opamp-offset-drift.md); the tail is now held at vss.

XMP1U1  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2  ; 10 units a side, 200 um2 for flicker noise, weak inversion
XMP1U2  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U3  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U4  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U5  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U6  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U7  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U8  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U9  foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP1U10 foldn  inn    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U1  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2  ; matches XMP1
XMP2U2  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U3  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U4  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U5  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U6  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U7  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U8  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U9  foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMP2U10 foldp  inp    tail   tail  sg13_lv_pmos w=20u  l=1u  ng=2
XMN1A11 foldn  vsink  sinka  vss   sg13_lv_nmos w=2u   l=3u  ng=1  ; 15 uA, 2 rows of 6 sink units
XMN1A12 foldn  vsink  sinka  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A13 foldn  vsink  sinka  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A14 foldn  vsink  sinka  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A15 foldn  vsink  sinka  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A16 foldn  vsink  sinka  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A21 sinka  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A22 sinka  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A23 sinka  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A24 sinka  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A25 sinka  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1A26 sinka  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B11 foldp  vsink  sinkb  vss   sg13_lv_nmos w=2u   l=3u  ng=1  ; matches the XMN1A units
XMN1B12 foldp  vsink  sinkb  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B13 foldp  vsink  sinkb  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B14 foldp  vsink  sinkb  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B15 foldp  vsink  sinkb  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B16 foldp  vsink  sinkb  vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B21 sinkb  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B22 sinkb  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B23 sinkb  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B24 sinkb  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B25 sinkb  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN1B26 sinkb  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1
XMN2A  pgate  vcasn  foldn  vss   sg13_lv_nmos w=8u   l=1u  ng=2  ; cascode, wide for low Vgs
XMN2B  first  vcasn  foldp  vss   sg13_lv_nmos w=8u   l=1u  ng=2  ; matches XMN2A
XMP3A1 pgate  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1  ; mirror diode, 5 units, 5 uA near weak inversion
XMP3A2 pgate  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3A3 pgate  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3A4 pgate  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3A5 pgate  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3B1 first  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1  ; mirror output, matches XMP3A
XMP3B2 first  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3B3 first  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3B4 first  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1
XMP3B5 first  pgate  vdd    vdd   sg13_lv_pmos w=4u   l=1u  ng=1

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------

XMP7   out    first  vdd    vdd   sg13_lv_pmos w=96u  l=1u  ng=24 ; gm for the output pole, small for the first-stage pole
XMN8   out    vsink  vss    vss   sg13_lv_nmos w=8u   l=3u  ng=4  ; 20 uA, 4 sink units
XMN8B  out    vsink  vss    vss   sg13_lv_nmos w=10u  l=3u  ng=5  ; 25 uA more, gm of XMP7 for the follower's pole
XRZ    first  cz     vss          rppd         w=1u   l=20u       ; 5.2k, zero into the left half-plane
XCC    cz     out                 cap_cmim     w=38.3u l=38.3u    ; 2.2 pF, 65 deg in the block bench at every crossing
XCX    cz     cx                  cap_cmim     w=34.6u l=34.6u    ; 1.8 pF more while hold is high; more would slow the slewing at wake
XMSX   cx     hold   out    vss   sg13_lv_nmos w=4u   l=0.13u     ; at out, near vdd/4, where an NMOS conducts at every corner

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Every gate node is held at the rail that turns its devices off, and every
* other node at a rail too: tail, fold nodes and the nodes between the sink
* rows at vss, so that a wake starts from the same state after any sleep. The
* Miller plate cx follows out through XMSX, which hold keeps on in power-down.

XMSB   ibias  en     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u     ; PMOS sources off
XMSG   pgate  en     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u     ; top mirror off
XMSF   first  en     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u     ; output PMOS off
XMSN   vsink  enb    vss    vss   sg13_lv_nmos w=1u   l=0.13u     ; sinks off
XMSO   out    enb    vss    vss   sg13_lv_nmos w=2u   l=0.13u     ; output to vss
XMST   tail   enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u     ; tail, so the pair is off
XMSFN  foldn  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u     ; fold nodes
XMSFP  foldp  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u
XMSKA  sinka  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u     ; between the sink rows
XMSKB  sinkb  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Wake hold
* ------------------------------------------------------------------------------
* hold stays high until a copy of the op-amp bias has charged XCR to the
* threshold of XMH1, 0.60 to 0.89 us after en at the corners and at -40 and
* 85 C. By then the follower is within 2 mV of vzero, with 21 to 29 % of the
* hold to spare there and 17 % or more at the crossing corners
* (doc/failures/wake-hand-over.md), and the offset DAC's bits are within 2 %
* of final. The timer current falls with temperature as the op-amp's bias does,
* and the follower slows with it. XMH1 switches at 0.34 to 0.39 V, and falls
* by only 0.05 V from -40 to 85 C, so the hold lengthens with temperature as
* the follower's settling does. With a weak pull-up, whose threshold followed
* the NMOS threshold, the hold at hot corners was shorter than the follower
* needed (doc/failures/wake-hand-over.md).
*
* The hold's own mismatch is about 1.8 % (one sigma), from the kit's
* coefficients: XMPR against XMPB 1.75 % (gm/I near 12 with 1.4 mV of
* threshold mismatch, and the edge draws), the threshold of XMH1 0.3 %, and
* XCR less. 3 sigma, 5.4 %, is inside the spare.

XMPR   ready  ibias  vdd    vdd   sg13_lv_pmos w=2u   l=3u        ; 0.83 uA, 6 um2 for matching
XCR    ready  vss                 cap_cmim     w=32.1u l=32.1u     ; 1.55 pF
XMRR   ready  enb    vss    vss   sg13_lv_nmos w=1u   l=0.13u     ; cleared in power-down
XMH1P  hold1  ready  vdd    vdd   sg13_lv_pmos w=1u   l=2u        ; with XMH1N, threshold 0.26 to 0.36 vdd
XMH1N  hold1  ready  vss    vss   sg13_lv_nmos w=2u   l=1u        ; 2 um2, 2.8 mV threshold sigma
XMH2P  hold2  hold1  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u
XMH2N  hold2  hold1  vss    vss   sg13_lv_nmos w=0.5u l=0.13u
XMH3P  hold   hold2  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u
XMH3N  hold   hold2  vss    vss   sg13_lv_nmos w=0.5u l=0.13u

.ends rmsdet_opamp
