ldo supply rejection at 1 ma

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd} ac 1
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
ac dec 20 10 100meg
let rejection_db = -db(v(vout) / v(vin))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection_db
meas ac rejection_100k find rejection_db at=100k
meas ac rejection_1k find rejection_db at=1k
if $regulating > 0
  echo "psrr_100k_db = $&rejection_100k"
  echo "psrr_1k_db = $&rejection_1k"
else
  echo "operating point is not regulating"
  echo "psrr_100k_db = nan"
end
.endc

.end
