ldo dropout at 5 ma

.include ../spice/ldo.spice
.include fixture.spice

* the supply falls at 0.05 mV/us, slow enough to read within about 1 mV of the
* static dropout. a dc sweep is not used because the supply-level latch has two
* dc solutions between 1.1 and 1.3 V and the solver can jump to the off one.
vin vin 0 pwl(0 0 10u {vdd} 100u {vdd} 120u 1.4 {120u + 5m} 1.15)
xvref vref 0 bench_vref
xcload vout 0 bench_cload
* current load that fades out below 1 v, so that the transient operating point
* does not drag the output far below ground; at 1.2 v it is an ideal sink
.param iload=10u
bload vout 0 i={iload} * min(1, max(0, v(vout)))
xdut vin vref vout 0 ldo

.control
* light load at the corner supply
tran 1u 100u 0 1u
meas tran vout_light_v find v(vout) at=100u
let threshold = 0.99 * vout_light_v
set threshold = "$&threshold"
set light = "$&vout_light_v"

* 5 ma from power-up, then the slow fall
alterparam iload = 5m
reset
tran 1u 5.12m 0 5u
meas tran vin_drop find v(vin) when v(vout)=$threshold fall=1 from=120u
let dropout_mv = 1000 * (vin_drop - $threshold)
echo "dropout_mv = $&dropout_mv"

* the pass device itself, 10 mv above the level where run clears
meas tran vin_clear find v(vin) when v(xdut.xloop.run)=0.6 fall=1 from=120u
let vin_above = vin_clear + 0.01
set vin_above = "$&vin_above"
meas tran vout_above find v(vout) when v(vin)=$vin_above fall=1 from=120u
let pass_error_pct = 100 * ($light - vout_above) / $light
echo "vin_clear_v = $&vin_clear"
echo "pass_error_pct = $&pass_error_pct"
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vin) v(vout)
.endc

.end
