* rmsdet_opamp block testbench
* ==============================================================================
* opamp.sp -- rmsdet_opamp in its difference network
* ==============================================================================
* header.spice in the run folder holds the corner: the model libraries, .temp,
* vdd and vsource (the squarer source-node level, 0.20 V slow, 0.30 V tt,
* 0.42 V fast).

.include header.spice
.include ../../ip/rmsdet_opamp.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* vstep moves the signal leg so that the ideal output rises by 100 mV.

.param vref     = 0.30
.param rsource  = 2k
.param ibias    = 5u
.param vstep    = '0.1*(rsource + 12k)/300k'
.param tedge    = 100p
.param ten      = 8u

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Difference network
* ------------------------------------------------------------------------------
* The inverting pin (amp) and the network node (fb) are separate ports, so
* that each copy closes or breaks the loop its own way.

.subckt network vdd en enb ibias sig rep ref out fb amp
RSP    sig    sigr   {rsource}
XR1P   sigr   inp    0      rppd         w=1u     l=46.45u      ; 12k
XR2P   inp    ref    0      rppd         w=1u     l=1167u       ; 300k
RSN    rep    repr   {rsource}
XR1N   repr   fb     0      rppd         w=1u     l=46.45u      ; 12k
XR2N   fb     out    0      rppd         w=1u     l=1167u       ; 300k
XC2    fb     out           cap_cmim     w=36.45u l=36.45u      ; 2 pF
XAMP   vdd    0      en     enb   ibias  inp      amp  out  hold rmsdet_opamp
RL     out    0      100k
CL     out    0      2p
.ends network

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VEN    en     0      {vdd}
VENB   enb    0      0
VREF   ref    0      {vref}
VSIG   sig    0      dc {vsource} ac 0
VREP   rep    0      {vsource}
IB1    ib1    0      {ibias}
IB2    ib2    0      {ibias}
IB3    ib3    0      {ibias}
IB4    ib4    0      {ibias}
IB5    ib5    0      {ibias}
IB6    ib6    0      {ibias}

* ------------------------------------------------------------------------------
* Loop gain, Middlebrook double injection at the inverting pin
* ------------------------------------------------------------------------------
* Copy v injects a series voltage and copy i a shunt current at the same
* point. Both keep the closed-loop operating point and every loading, and
* T = (Tv Ti - 1)/(Tv + Ti + 2), where Tv = -v(fb)/v(amp) in copy v and Ti is
* the injected current into the network over that into the pin in copy i.

XV     vdd    en     enb    ib1   sig    rep      ref  v_out v_fb v_inn network
VINJ   v_inn  v_fb   dc 0   ac 1
XI     vdd    en     enb    ib2   sig    rep      ref  i_out i_fb i_inn network
VSNS   i_fb   i_inn  dc 0
IINJ   0      i_fb   dc 0   ac 1

* ------------------------------------------------------------------------------
* Open-loop gain in the network
* ------------------------------------------------------------------------------
* A large L closes the loop at DC, a large C drives the pin above 1 Hz.

XO     vdd    en     enb    ib3   sig    rep      ref  o_out o_fb o_inn network
LBRK   o_fb   o_inn  1G
CBRK   o_inn  o_drv  1
VDRV   o_drv  0      dc 0   ac 1

* ------------------------------------------------------------------------------
* Common-mode rejection, follower at DC, rated load
* ------------------------------------------------------------------------------

VDIF   d_inp  0      dc {vsource} ac 1
XD     vdd    0      en     enb   ib4    d_inp    d_inn  d_out d_hold rmsdet_opamp
LD     d_out  d_inn  1G
CD     d_inn  d_ref  1
VDREF  d_ref  0      0
RLD    d_out  0      100k
CLD    d_out  0      2p

VCOM   c_inp  0      dc {vsource} ac 1
XC     vdd    0      en     enb   ib5    c_inp    c_inn  c_out c_hold rmsdet_opamp
LC     c_out  c_inn  1G
CC     c_inn  c_inp  1
RLC    c_out  0      100k
CLC    c_out  0      2p

* ------------------------------------------------------------------------------
* Power-down and wake
* ------------------------------------------------------------------------------
* Copy w sleeps with no bias current, gets it at 6 us and is enabled at ten.
* Copy r is awake throughout. Both see the signal leg 100 mV (output referred)
* above zero, and both hold C2 discharged until ten as the averaging network
* does, so out_r is the network's own response from the zero-power level.

VDDW   vddw   0      {vdd}
VENW   enw    0      pwl(0 0 {ten} 0 {ten+tedge} {vdd})
VENBW  enbw   0      pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
IBW    ibw    0      pwl(0 0 6u 0 6.1u {ibias})
VSIGW  sigw   0      {vsource + vstep}

XW     vddw   enw    enbw   ibw   sigw   rep      ref  w_out w_fb w_fb network
XSW    w_out  enbw   w_fb   0     sg13_lv_nmos w=2u l=0.13u
XR     vdd    en     enb    ib6   sigw   rep      ref  r_out r_fb r_fb network
XSR    r_out  enbw   r_fb   0     sg13_lv_nmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Analyses and figures
* ------------------------------------------------------------------------------
* The noise analysis runs first, because after an earlier op its own
* operating point failed to converge.

.control
noise v(v_out) vsig dec 20 1 10meg
setplot noise2
let noise_out_mv = onoise_total*1e3
print noise_out_mv

op
let offset_mv   = 1000*(v(xv.inp) - v(v_inn))
let out_v       = v(v_out)
let ibias_pin_v = v(ib1)
let vlow        = v(sig) - 0.012
let vhigh       = v(sig) + 0.06
set vlow        = "$&vlow"
set vhigh       = "$&vhigh"
print out_v ibias_pin_v offset_mv

ac dec 40 1 1G
let tv   = -v(v_fb)/v(v_inn)
let iamp = i(vsns)
let ti   = (1 - iamp)/iamp
let t    = (tv*ti - 1)/(tv + ti + 2)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
let adb  = db(v(o_out)/v(o_inn))
let cmdb = db(v(d_out)/v(c_out))
meas ac dc_gain_db  find adb  at=1
meas ac cmrr_db     find cmdb at=1
meas ac ugf_hz      when adb=0 fall=1
meas ac a_400k_db   find adb  at=400k

* phase margin at every 0 dB crossing of the loop gain, worst kept
let f                = real(frequency)
let n                = length(f)
let k                = 1
let phase_margin_deg = 360
let loop_ugf_mhz     = 0
let crossings        = 0
while k < n
  if tdb[k-1] >= 0 and tdb[k] < 0 or tdb[k-1] < 0 and tdb[k] >= 0
    let share     = tdb[k-1]/(tdb[k-1] - tdb[k])
    let pm        = 180 + tph[k-1] + share*(tph[k] - tph[k-1])
    let crossings = crossings + 1
    if pm < phase_margin_deg
      let phase_margin_deg = pm
    end
    let loop_ugf_mhz = (f[k-1] + share*(f[k] - f[k-1]))/1e6
  end
  let k = k + 1
end
let ugf_mhz = ugf_hz/1e6
let gbw_mhz = 0.4*10^(a_400k_db/20)
print ugf_mhz gbw_mhz loop_ugf_mhz crossings phase_margin_deg dc_gain_db cmrr_db

* output swing: input error at the ends, against the error at zero power
dc vsig $vlow $vhigh 0.2m
let err  = 1000*(v(xv.inp) - v(v_inn))
let vtop = v(vdd) - 0.2
meas dc vsig_zero  when v(v_out)=0.3
meas dc vsig_low   when v(v_out)=0.15
meas dc vsig_high  when v(v_out)=vtop
meas dc err_zero   find err at=vsig_zero
meas dc err_low    find err at=vsig_low
meas dc err_high   find err at=vsig_high
let swing_low_err_mv  = err_low - err_zero
let swing_high_err_mv = err_high - err_zero
print swing_low_err_mv swing_high_err_mv

* The 1 GH breaks and 1 F drives of the open-loop, differential and
* common-mode copies make the transient too stiff for ngspice once the pair is
* drawn in units (time step too small at the start and at en); the transient
* closes them, and none of its figures reads those copies.
alter lbrk = 1e-9
alter cbrk = 1e-12
alter ld = 1e-9
alter cd = 1e-12
alter lc = 1e-9
alter cc = 1e-12
tran 2n 18u 0 5n
let gap   = abs(v(w_out) - v(r_out))
let ierr  = abs(v(xw.inp) - v(w_fb))
let iw    = -i(vddw)
let vhalf = v(vdd)/2
meas tran pd_current_a avg  iw   from=3u  to=5.9u
meas tran current_a    avg  iw   from=16u to=18u
meas tran wake_end_s   when gap=1m   fall=last
meas tran wake10_end_s when gap=10m  fall=last
meas tran control_end_s when ierr=10m fall=last
meas tran en_rise_s    when v(enw)=vhalf rise=1
let wake_us      = (wake_end_s - en_rise_s)/1e-6
let wake_10mv_us = (wake10_end_s - en_rise_s)/1e-6
let amp_wake_us  = (control_end_s - en_rise_s)/1e-6
let pd_supply_ua = pd_current_a*1e6
let supply_ua    = current_a*1e6
print amp_wake_us wake_us wake_10mv_us pd_supply_ua supply_ua
.endc

.end
