ldo output impedance at 10 ua, 1 ma and 5 ma

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd}
xvref vref 0 bench_vref
xcload vout 0 bench_cload
* current load that fades out below 1 v, so that the transient operating point
* does not drag the output far below ground; at 1.2 v it is an ideal sink
.param iload=1m
bload vout 0 i={iload} * min(1, max(0, v(vout)))
xdut vin vref vout 0 ldo

* 1 a into the output, so v(vout) reads the impedance in ohm
iprobe 0 vout dc 0 ac 1

.control
* The operating point comes from a 200 us transient from a supply step, so the
* self-biased reference and the hold-off start as they do at power-up. Newton
* iteration and stepping found non-regulating solutions at some corners.
optran 0 0 0 100n 200u 0
set regulating = 1
foreach load 10u 1m 5m
  alterparam iload = $load
  reset

  op
  let vout_op = v(vout)
  echo "vout_op_v = $&vout_op"
  if abs(vout_op - 1.2) >= 0.02
    echo "operating point is not regulating at load $load"
    set regulating = 0
  end

  ac dec 20 10 100meg
  let zout = mag(v(vout))
  set plot_$load = $curplot
end

* figures at 1 ma
setplot $plot_1m
let zout_1k = -1
let zout_100k = -1
meas ac zout_1k find zout at=1k
meas ac zout_100k find zout at=100k
let zout_peak = vecmax(zout)
if $regulating > 0 and zout_1k > 0 and zout_100k > 0
  echo "zout_1k_ohm = $&zout_1k"
  echo "zout_100k_ohm = $&zout_100k"
  echo "zout_peak_ohm = $&zout_peak"
else
  echo "zout_1k_ohm = nan"
  echo "zout_100k_ohm = nan"
  echo "zout_peak_ohm = nan"
end

let zout_10ua_ohm = {$plot_10u}.zout
let zout_1ma_ohm = {$plot_1m}.zout
let zout_5ma_ohm = {$plot_5m}.zout
set wr_singlescale
set wr_vecnames
wrdata zout.dat zout_10ua_ohm zout_1ma_ohm zout_5ma_ohm
.endc

.end
