ldo dropout at 5 ma

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd}
xvref vref 0 bench_vref
xcload vout 0 bench_cload
* current load that fades out below 1 v, so that the transient operating point
* does not drag the output far below ground; at 1.2 v it is an ideal sink
.param iload=10u
bload vout 0 i={iload} * min(1, max(0, v(vout)))
xdut vin vref vout 0 ldo

.control
* The operating points come from a 200 us transient from a supply step, so the
* self-biased reference and the hold-off start as they do at power-up. The dc
* sweep then follows the regulating solution down from 1.8 v point by point.
optran 0 0 0 100n 200u 0

* light load at the corner supply
op
let vout_light = v(vout)
echo "vout_light_v = $&vout_light"
let threshold = 0.99 * vout_light
set threshold = "$&threshold"

* 5 ma, supply stepped down in 2 mv
alterparam iload = 5m
reset
dc vin 1.8 1.1 -2m
meas dc vin_drop when v(vout)=$threshold cross=1
let dropout_mv = 1000 * (vin_drop - $threshold)
echo "dropout_mv = $&dropout_mv"
.endc

.end
