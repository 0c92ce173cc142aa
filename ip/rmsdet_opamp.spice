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
* PMOS sources share one 2u/1u finger, 2.5 uA a finger at 10 uA in ibias.

XMPB   ibias  ibias  vdd    vdd   sg13_lv_pmos w=8u   l=1u ng=4   ; diode, 10 uA
XMPT   tail   ibias  vdd    vdd   sg13_lv_pmos w=16u  l=1u ng=8   ; tail, 20 uA
XMPX   vcasn  ibias  vdd    vdd   sg13_lv_pmos w=4u   l=1u ng=2   ; NMOS bias branch, 5 uA
XRB    vcasn  vsink  vss          rppd         w=1u   l=92u       ; 24k, cascode gate 0.12 V over sink gate
XMNB   vsink  vsink  vss    vss   sg13_lv_nmos w=2u   l=3u  ng=1  ; sink unit, long for low gm and noise

* ------------------------------------------------------------------------------
* Input pair and folded cascode
* ------------------------------------------------------------------------------
* inn drives the diode side of the top mirror, inp the output side.

XMP1   foldn  inn    tail   tail  sg13_lv_pmos w=200u l=1u ng=20  ; 200 um2 for flicker noise, weak inversion
XMP2   foldp  inp    tail   tail  sg13_lv_pmos w=200u l=1u ng=20  ; matches XMP1
XMN1A  foldn  vsink  vss    vss   sg13_lv_nmos w=6u   l=3u  ng=3  ; 15 uA, 3 units
XMN1B  foldp  vsink  vss    vss   sg13_lv_nmos w=6u   l=3u  ng=3  ; matches XMN1A
XMN2A  pgate  vcasn  foldn  vss   sg13_lv_nmos w=8u   l=1u  ng=2  ; cascode, wide for low Vgs
XMN2B  first  vcasn  foldp  vss   sg13_lv_nmos w=8u   l=1u  ng=2  ; matches XMN2A
XMP3A  pgate  pgate  vdd    vdd   sg13_lv_pmos w=8u   l=1u  ng=2  ; mirror diode, 5 uA near weak inversion
XMP3B  first  pgate  vdd    vdd   sg13_lv_pmos w=8u   l=1u  ng=2  ; mirror output

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------

XMP7   out    first  vdd    vdd   sg13_lv_pmos w=48u  l=1u  ng=12 ; 6 x XMP3A density, gm for the output pole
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
* hold stays high until a copy of the tail bias has charged XCR, about 0.3 us
* after the bias itself, by which time the output stage has left the rail.

XMPR   ready  ibias  vdd    vdd   sg13_lv_pmos w=1u   l=1u        ; 1.25 uA
XCR    ready  vss                 cap_cmim     w=24u  l=24u       ; 0.86 pF
XMRR   ready  enb    vss    vss   sg13_lv_nmos w=1u   l=0.13u     ; cleared in power-down
XMH1P  hold1  ready  vdd    vdd   sg13_lv_pmos w=1u   l=0.5u
XMH1N  hold1  ready  vss    vss   sg13_lv_nmos w=1u   l=0.5u
XMH2P  hold2  hold1  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u
XMH2N  hold2  hold1  vss    vss   sg13_lv_nmos w=0.5u l=0.13u
XMH3P  hold   hold2  vdd    vdd   sg13_lv_pmos w=1u   l=0.13u
XMH3N  hold   hold2  vss    vss   sg13_lv_nmos w=0.5u l=0.13u

.ends rmsdet_opamp
