* ==============================================================================
* rmsdet_opamp.spice -- two-stage Miller op-amp, PMOS input, power-down
* ==============================================================================
* The first stage is a folded cascode. A simple NMOS mirror load cannot reach
* 70 dB here, because an lv NMOS at 0.3 V of Vds has an Early voltage of 2 to
* 4 V. The PMOS output stage matches the top mirror, so the first-stage output
* sits at the mirror's own diode voltage and the systematic offset stays small.

.subckt rmsdet_opamp vdd vss en enb ibias inp inn out hold

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* PMOS sources share one 2u/1u finger, 2.5 uA a finger at 10 uA in ibias. The
* NMOS branch carries 10 uA so that vsink, which drives the sink rows, still
* settles before hold falls at wake.

XMPB   ibias  ibias  vdd    vdd   sg13_lv_pmos w=8u   l=1u ng=4   ; diode, 10 uA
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
* The sinks and the mirror are written as the units they are drawn from, one
* instance a unit, as the drawn core is extracted. The kit draws its width and
* length mismatch once for each instance whatever its size, so one six-finger
* instance would carry a single full draw, whose current-factor error gives an
* offset proportional to absolute temperature that the 27 C trim cannot
* follow. Threshold and mobility mismatch scale with area and do not change
* with the split. The pair stays one instance a side: split into two, four or
* five units, the op-amp bench's wake at ss and -40 C stopped with a time step
* too small on the tail node (doc/failures/opamp-offset-drift.md).

XMP1   foldn  inn    tail   tail  sg13_lv_pmos w=200u l=1u ng=20  ; 200 um2 for flicker noise, weak inversion
XMP2   foldp  inp    tail   tail  sg13_lv_pmos w=200u l=1u ng=20  ; matches XMP1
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

XMP7   out    first  vdd    vdd   sg13_lv_pmos w=120u l=1u  ng=30 ; 6 x XMP3A density, gm for the output pole
XMN8   out    vsink  vss    vss   sg13_lv_nmos w=10u  l=3u  ng=5  ; 25 uA, 5 sink units
XRZ    first  cz     vss          rppd         w=1u   l=20u       ; 5.2k, zero into the left half-plane
XCC    cz     out                 cap_cmim     w=34.6u l=34.6u    ; 1.8 pF, 60 deg at every corner, fast wake

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Every gate node is held at the rail that turns its devices off.

XMSB   ibias  en     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u     ; PMOS sources off
XMSG   pgate  en     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u     ; top mirror off
XMSF   first  en     vdd    vdd   sg13_lv_pmos w=1u   l=0.13u     ; output PMOS off
XMSN   vsink  enb    vss    vss   sg13_lv_nmos w=1u   l=0.13u     ; sinks off
XMSO   out    enb    vss    vss   sg13_lv_nmos w=2u   l=0.13u     ; output to vss

* ------------------------------------------------------------------------------
* Wake hold
* ------------------------------------------------------------------------------
* hold stays high until a copy of the tail bias has charged XCR to the
* threshold of XMH1, about 0.6 us after en, by which time the output stage has
* left the rail and the offset DAC's bits, whose gate recovers from the
* start-up kick last, are within 2 % of final. XMH1P is weak, so that the
* threshold sits near the NMOS threshold instead of half the supply. It is
* then higher with ss devices and cold, where the timer current is largest,
* and lower with ff devices and hot, where it is smallest, which narrows the
* spread of the hold.

XMPR   ready  ibias  vdd    vdd   sg13_lv_pmos w=1u   l=1.5u      ; 0.83 uA
XCR    ready  vss                 cap_cmim     w=32u  l=32u       ; 1.53 pF
XMRR   ready  enb    vss    vss   sg13_lv_nmos w=1u   l=0.13u     ; cleared in power-down
XMH1P  hold1  ready  vdd    vdd   sg13_lv_pmos w=0.5u l=10u       ; weak pull-up, threshold near the NMOS threshold
XMH1N  hold1  ready  vss    vss   sg13_lv_nmos w=1u   l=0.5u
XMH2P  hold2  hold1  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u
XMH2N  hold2  hold1  vss    vss   sg13_lv_nmos w=0.5u l=0.13u
XMH3P  hold   hold2  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u
XMH3N  hold   hold2  vss    vss   sg13_lv_nmos w=0.5u l=0.13u

.ends rmsdet_opamp
