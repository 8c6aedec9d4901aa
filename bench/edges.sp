ldo supply edges between 1.5 v and 3.3 v

.include ../spice/ldo.spice
.include fixture.spice

.param iload=1m

* settled at 1.5 v, up to 3.3 v at 150 us, back down to 1.5 v at 260 us
vin vin 0 pwl(0 0 10u 1.5 150u 1.5 160u 3.3 260u 3.3 270u 1.5 420u 1.5)
xvref vref 0 bench_vref
xcload vout 0 bench_cload
rload vout 0 {1.2 / iload}
xdut vin vref vout 0 ldo

.tran 0.1u 420u 0 0.1u

.control
save v(vout)
run
meas tran vout_max_v max v(vout) from=150u to=420u
meas tran vout_min_v min v(vout) from=150u to=420u
.endc

.end
