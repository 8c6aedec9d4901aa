ldo output noise at 1 ma

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd} ac 1
* The 1.0 V source inside bench_vref is ideal and makes no noise, because the
* reference's own noise is not the regulator's. Its 10 kohm rppd source
* resistor does make noise, and that is counted.
xvref vref 0 bench_vref
xcload vout 0 bench_cload
* current load that fades out below 1 v, so that the transient operating point
* does not drag the output far below ground; at 1.2 v it is an ideal sink
.param iload=1m
bload vout 0 i={iload} * min(1, max(0, v(vout)))
xdut vin vref vout 0 ldo

.control
* The operating point comes from a 200 us transient from a supply step, so the
* self-biased reference and the hold-off start as they do at power-up. Newton
* iteration and stepping found non-regulating solutions at some corners.
optran 0 0 0 100n 200u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
set regulating = 0
if abs(vout_op - 1.2) < 0.02
  set regulating = 1
end

* klu must stay unselected, because ngspice's noise analysis fails with it. The
* supply is the input source only because noise needs one with an ac value.
noise v(vout) vin dec 20 10 100k
set integrated = $curplot
setplot previous
let noise_uv_rms = 1e6 * {$integrated}.onoise_total

* meas refuses noise plots, so 1 khz is read at its grid point, the 41st
let noise_density = onoise_spectrum
let noise_1k_nv_rthz = 1e9 * noise_density[40]
let grid_error = abs(frequency[40] / 1k - 1)
if $regulating > 0 and grid_error < 1e-6
  echo "noise_uv_rms = $&noise_uv_rms"
  echo "noise_1k_nv_rthz = $&noise_1k_nv_rthz"
else
  echo "operating point is not regulating, or 1 khz is off the grid"
  echo "noise_uv_rms = nan"
  echo "noise_1k_nv_rthz = nan"
end

set wr_singlescale
set wr_vecnames
wrdata noise.dat noise_density
.endc

.end
