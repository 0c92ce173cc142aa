* rmsdet output noise, zero input, nominal codes, rated load
* ==============================================================================
* noise.sp -- integrated output noise of vout - vzero
* ==============================================================================
.include ../ip/rmsdet.spice
.include fixture.spice

.param gain3=1 gain2=0 gain1=0 gain0=0
.param ofs8=1 ofs7=0 ofs6=0 ofs5=0 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
Vsp sp 0 DC {vcm} AC 1
Vsn sn 0 DC {vcm}
Ven en_src 0 DC {vdd}

* KLU gives wrong .noise results, so the Sparse solver is named here.
.options sparse

.control

* Operating point
* The reference and the wake hold settle by charge in a transient, so a
* static point can land on the zero-current state or with hold high. The
* figures are printed only when the reference, the op-amp bias and hold are
* in their running state.
op
let iref_ua = abs(@n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]) * 1e6
let iamp_ua = abs(@n.xdut.xbias.xms5.nsg13_lv_nmos[ids]) * 1e6
let hold_v = v(xdut.hold)
let reading_mv = (v(vout) - v(vzero)) * 1e3
set running = 0
if iref_ua > 2
  if iamp_ua > 2
    if hold_v < 0.1
      set running = 1
    end
  end
end
echo "iref_ua = $&iref_ua"
echo "iamp_ua = $&iamp_ua"
echo "reading_mv = $&reading_mv"

* Noise from 1 Hz to 10 MHz
* The trailing 1 keeps every device's contribution, which noise_sources.py
* groups by block from noise_totals.txt.
noise v(vout,vzero) vsp dec 20 1 10meg 1
setplot noise2
print all > noise_totals.txt
let out_uv_rms = onoise_total * 1e6
let out_mv_rms = onoise_total * 1e3
if $running = 1
  echo "out_uv_rms = $&out_uv_rms"
  echo "out_mv_rms = $&out_mv_rms"
else
  echo "no figure: the operating point is not the running state"
end

* Spot densities
* meas does not read noise plots, so the points are indexed, 20 a decade
* from 1 Hz.
setplot noise1
let density_1khz_nv = onoise_spectrum[60] * 1e9
let density_100khz_nv = onoise_spectrum[100] * 1e9
let check_1khz = frequency[60]
let check_100khz = frequency[100]
echo "at $&check_1khz Hz and $&check_100khz Hz"
echo "density_1khz_nv = $&density_1khz_nv"
echo "density_100khz_nv = $&density_100khz_nv"
.endc
.end
