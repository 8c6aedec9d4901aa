ldo output at 1 ma

.include ../spice/ldo.spice
.include fixture.spice

.param iload=1m

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
iload vout 0 pwl(0 0 80u 0 81u {iload})
xdut vin vref vout 0 ldo

.tran 0.1u 130u 0 0.5u

.control
save v(vout) v(xdut.xloop.xcore.tailp) v(xdut.xloop.xcore.tailn) v(xdut.xloop.xcore.n1) v(xdut.xloop.xcore.nd)
run
meas tran vout_v avg v(vout) from=125u to=130u

* tail headroom and the boost sensor at rest
meas tran tail_vds_v min v(xdut.xloop.xcore.tailp) from=125u to=130u
meas tran tail2_vds_v min v(xdut.xloop.xcore.tailn) from=125u to=130u
let sensor_vsg = v(xdut.xloop.xcore.n1) - v(xdut.xloop.xcore.nd)
meas tran sensor_vsg_v avg sensor_vsg from=125u to=130u
let boost_sensor_vsg_mv = 1000 * sensor_vsg_v
echo "boost_sensor_vsg_mv = $&boost_sensor_vsg_mv"
.endc

.end
