* ==============================================================================
* rmsdet_bias.spice -- reference, PTAT and Veb sources, bias mirrors
* ==============================================================================

.subckt rmsdet_bias vdd vss en enb icore iamp idac

* ------------------------------------------------------------------------------
* DAC current mix
* ------------------------------------------------------------------------------
* idac is a mirror of dac_sum, which a Veb share and a PTAT share feed and a
* copy of the replica current drains. The correction that idac makes at the
* squarer is idac times R1 + 1/(2 gm). With the overdrive nearly flat,
* 1/(2 gm) rises with temperature as the mobility falls, so idac must fall
* a little faster than 1/rppd, and the drained replica share bends it the
* way the mobility does. The shares are summed before one mirror, so that
* the mirror's own error is common to all of them, and the ratios are the
* best of a search over the crossings' blocks, trimmed on the detector at
* the crossing corners. The level, 17.5 uA at tt, is the least that keeps
* 16 mV of range at every crossing.

.param dac_fingers = 55

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

xmp1  pbias       pbias       vdd         vdd         sg13_lv_pmos w=8u    l=2u     ng=2    $ 4u unit fingers, long for matching
xmp2  ref_loop    pbias       vdd         vdd         sg13_lv_pmos w=8u    l=2u     ng=2    $ 1:1 into xmn1
xms1  pbias       en          ref_switch  vss         sg13_lv_nmos w=2u    l=0.13u          $ cuts xmn2 leakage in power-down
xmn2  ref_switch  ref_loop    nbias       vss         sg13_lv_nmos w=8u    l=1u             $ follower, wide for low Vgs at 1.08 V
xmn1  ref_loop    nbias       vss         vss         sg13_lv_nmos w=5u    l=2u     ng=10   $ W/L 2.5, Vov near 50 mV, so Vgs falls with T
xr1   nbias       vss         vss                     rppd         w=0.5u  l=21.6u  b=9     $ 2.46 uA at tt, 27 C

* ------------------------------------------------------------------------------
* Reference start-up
* ------------------------------------------------------------------------------
* start_ref is precharged to vdd in power-down and follows a supply ramp through
* xcs1. xmk1 then pulls pbias down until the running loop lets xmk2 discharge
* start_ref, after which no current flows.

xmk1  pbias       start_ref   ref_tail    vss         sg13_lv_nmos w=0.3u  l=8u             $ long, limits the kick current
xmk2  start_ref   nbias       ref_tail    vss         sg13_lv_nmos w=4u    l=2u     ng=4    $ wide for a fast release
xmk3  ref_tail    en          vss         vss         sg13_lv_nmos w=1u    l=0.13u          $ cuts xmk2 leakage in power-down
xmk4  start_ref   en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u          $ precharge
xcs1  start_ref   vdd                                 cap_cmim     w=8u    l=8u             $ 0.1 pF, well above the gate and junction load

* ------------------------------------------------------------------------------
* PTAT loop
* ------------------------------------------------------------------------------

xmp5  ptat_pbias  ptat_pbias  vdd         vdd         sg13_lv_pmos w=2u    l=2u
xmp6  ptat_nbias  ptat_pbias  vdd         vdd         sg13_lv_pmos w=2u    l=2u
xms4  ptat_pbias  en          ptat_switch vss         sg13_lv_nmos w=1u    l=0.13u          $ cuts xmn4 leakage in power-down
xmn4  ptat_switch ptat_nbias  ptat_source vss         sg13_lv_nmos w=32u   l=2u     ng=32   $ 8 units, weak inversion at 0.54 uA
xmn3  ptat_nbias  ptat_nbias  vss         vss         sg13_lv_nmos w=4u    l=2u     ng=4    $ 1u unit fingers
xr2   ptat_source vss         vss                     rppd         w=0.5u  l=27.2u  b=9     $ 0.54 uA at tt, 27 C

* ------------------------------------------------------------------------------
* PTAT start-up
* ------------------------------------------------------------------------------
* Same scheme as the reference start-up, released by the PTAT loop itself,
* because the loop can stay at zero current while the reference runs.

xmk5  ptat_pbias  start_ptat  ptat_tail   vss         sg13_lv_nmos w=0.3u  l=8u
xmk6  start_ptat  ptat_nbias  ptat_tail   vss         sg13_lv_nmos w=4u    l=2u     ng=4
xmk7  ptat_tail   en          vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmk8  start_ptat  en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u
xcs2  start_ptat  vdd                                 cap_cmim     w=8u    l=8u

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------

xmc1  pbias       en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u
xmc2  nbias       enb         vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmc3  ref_loop    enb         vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmc4  ptat_pbias  en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u
xmc5  ptat_nbias  enb         vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmc6  amp_bias    enb         vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmc7  ov_replica  en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u
xmc8  ov_gate     enb         vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmc9  dac_sum     enb         vss         vss         sg13_lv_nmos w=1u    l=0.13u
xmc10 ctat_gate   en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u
xmc11 ctat_r      en          vdd         vdd         sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Core output, overdrive generator
* ------------------------------------------------------------------------------
* The tails are set by overdrive, not by a copy of the reference. xmr, half a
* pair finger, has its gate held one shift above the Vgs of the wide diode
* xmw, which runs in weak inversion, so it runs at an overdrive set by the
* shift whatever its threshold and mobility, and the tails copy its current.
* The shift is a sum of currents times xrx, all over rppd. Veb of xq1 falls
* with temperature with almost no process spread, the PTAT share cancels most
* of its slope, and a small reference share adds back the threshold's spread
* that the diode and the pair's body effect take away. xnk drains a copy of
* the replica current, whose fall with the mobility bends the shift against
* the bow that the pair's law gives the overdrive. The overdrive falls by
* 2 to 3 % from 27 to 85 C and rises about as much at -40 C, which offsets
* part of the rise of 1/(2 gm) against R1 in the network's gain. A larger
* tilt would leave the tails no headroom with ss devices at -40 C.

xov1  ov_gate     pbias       vdd         vdd         sg13_lv_pmos w=1.28u l=2u              $ 0.44 uA, reference share
xov2  ov_gate     ptat_pbias  vdd         vdd         sg13_lv_pmos w=1.66u l=2u              $ 0.45 uA, PTAT share
xbc2  ov_gate     ctat_gate   vdd         vdd         sg13_lv_pmos w=8u    l=2u              $ 1.24 uA, copy of xbc1, Veb share
xnk   ov_gate     ov_fb       vss         vss         sg13_lv_nmos w=1.74u l=8u              $ 0.32 uA drained, replica share
xrx   ov_gate     ov_diode    vss                     rppd         w=0.5u  l=40.0u  b=5     $ 124 kOhm, 225 mV of shift at tt
xmw   ov_diode    ov_diode    vss         vss         sg13_lv_nmos w=100u  l=2u     ng=20   $ W/L 50 at 1.8 uA, weak inversion
xmr   ov_replica  ov_gate     ov_source   vss         sg13_lv_nmos w=2.5u  l=2u              $ half a 5u pair finger, 5.0 uA at tt
xms7  ov_source   en          vss         vss         sg13_lv_nmos w=2u    l=0.13u          $ blocks xmr leakage in power-down
xmp7  ov_replica  ov_replica  vdd         vdd         sg13_lv_pmos w=8u    l=2u     ng=2
xmo1  icore       ov_replica  vdd         vdd         sg13_lv_pmos w=16u   l=2u     ng=4    $ 1:2 into the tail diode
xos   ov_fb       ov_replica  vdd         vdd         sg13_lv_pmos w=4u    l=2u              $ one xmp7 finger
xnf   ov_fb       ov_fb       vss         vss         sg13_lv_nmos w=14u   l=8u     ng=7    $ strong inversion, so xnk and xos2 match it well

* ------------------------------------------------------------------------------
* Veb share
* ------------------------------------------------------------------------------
* xbc1 holds Veb of xq1 across xrc through a Miller-compensated loop, with
* xrz against the right-half-plane zero. The amplifier's output can fall no
* lower than its tail node, so xq1 is large for a low Veb and xbc1 wide for a
* low Vsg, which keeps the loop in control at 1.08 V and -40 C. In power-down
* xrc is cut and ctat_r is held at vdd with ctat_gate, so that xcm starts near
* its running charge and the loop settles without slewing it. xbc1, xbc2 and
* xcc are 16 um2 each, because their match sets the Veb share of the shift.

xpe   ctat_e      ptat_pbias  vdd         vdd         sg13_lv_pmos w=1u    l=2u             $ 0.28 uA PTAT into xq1
xq1   vss         vss         ctat_e      pnpMPA       a=16p   p=16u                         $ 4u x 4u emitter, Veb 0.65 V at tt
xba1  ota_d       ctat_r      ota_tail    vss         sg13_lv_nmos w=2u    l=4u             $ long, so the tail node sits low
xba2  ctat_gate   ctat_e      ota_tail    vss         sg13_lv_nmos w=2u    l=4u
xba3  ota_d       ota_d       vdd         vdd         sg13_lv_pmos w=2u    l=2u
xba4  ctat_gate   ota_d       vdd         vdd         sg13_lv_pmos w=2u    l=2u
xbat  ota_tail    nbias       vss         vss         sg13_lv_nmos w=1u    l=2u     ng=2    $ two xmn1 fingers, 0.46 uA, for the slew at en
xbc1  ctat_r      ctat_gate   vdd         vdd         sg13_lv_pmos w=8u    l=2u             $ 1.23 uA at tt
xrc   ctat_r      ctat_rs     vss                     rppd         w=0.5u  l=51.2u  b=19    $ 530 kOhm
xrz   ctat_z      ctat_r      vss                     rppd         w=0.5u  l=31u    b=5     $ 97 kOhm
xms8  ctat_rs     en          vss         vss         sg13_lv_nmos w=1u    l=0.13u          $ cuts xrc in power-down
xcm   ctat_gate   ctat_z                              cap_cmim     w=12u   l=12u            $ 0.22 pF

* ------------------------------------------------------------------------------
* Op-amp output, sinking
* ------------------------------------------------------------------------------
* The op-amp current is mirrored from a long diode of its own, because a copy
* of xmn1 changes by 15 % between the output Vds at slow and at fast.

xmp3  amp_bias    pbias       vdd         vdd         sg13_lv_pmos w=4u    l=2u             $ half of xmp1
xmn5  amp_bias    amp_bias    vss         vss         sg13_lv_nmos w=4u    l=8u     ng=4    $ low output conductance
xmo2  amp_switch  amp_bias    vss         vss         sg13_lv_nmos w=14u   l=8u     ng=14   $ 3.5x xmn5, 4.7 uA
xms5  iamp        en          amp_switch  vss         sg13_lv_nmos w=6u    l=0.13u          $ 12 mV drop at slow, blocks xmo2 leakage

* ------------------------------------------------------------------------------
* DAC output, sinking
* ------------------------------------------------------------------------------
* Near weak inversion the kit's devices gain 38 % of current from 0.2 to 0.65 V
* of Vds at L = 2u, so xmo5 holds the drain of xmo7 near nbias, close to the
* Vds of xnd and independent of the supply. Its gate is clamped in power-down.
* xnd and xmo7 are short, so that dac_sum charges their gates quickly enough
* for the DAC bits to settle before the wake hold falls.

xcc   dac_sum     ctat_gate   vdd         vdd         sg13_lv_pmos w=7.0u  l=2u              $ 1.10 uA, Veb share
xpc   dac_sum     ptat_pbias  vdd         vdd         sg13_lv_pmos w=0.96u l=2u              $ 0.28 uA, PTAT share
xos2  dac_sum     ov_fb       vss         vss         sg13_lv_nmos w=0.7u  l=8u              $ 0.12 uA drained, replica share
xnd   dac_sum     dac_sum     vss         vss         sg13_lv_nmos w=4u    l=1u     ng=4
xmo7  dac_mirror  dac_sum     vss         vss         sg13_lv_nmos w={1u*dac_fingers} l=1u ng={dac_fingers}  $ 14x xnd
xmo5  dac_cascode ref_loop    dac_mirror  vss         sg13_lv_nmos w=80u   l=1u     ng=20   $ 5x the density of xmn2, source near nbias
xms6  idac        en          dac_cascode vss         sg13_lv_nmos w=40u   l=0.13u  ng=8

.ends rmsdet_bias
