ldo load-step train over every ordered pair of loads from 10 ua to 5 ma

.include ../spice/ldo.spice
.include fixture.spice
.include train_load.spice

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
vload vout load dc 0
xdut vin vref vout 0 ldo

.tran 0.1u {train_stop} 0 20n

.control
save v(vout) i(vload)
run
set wr_singlescale
set wr_vecnames
wrdata train.dat v(vout) i(vload)
.endc

.end
