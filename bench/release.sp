ldo load release from 3 ma to 50 ua and from 5 ma to 10 ua

.include ../spice/ldo.spice
.include fixture.spice

* the light load is 50 ua after 3 ma and 10 ua after 5 ma
.param iheavy=3m

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
vload vout load dc 0
iload load 0 pwl(0 0 80u 0 81u {iheavy} 250u {iheavy} 251u {iheavy > 4m ? 10u : 50u} 450u {iheavy > 4m ? 10u : 50u})
xdut vin vref vout 0 ldo

.tran 0.1u 450u 0 50n

.control
save v(vout) i(vload)
run
set wr_singlescale
set wr_vecnames
wrdata release.dat v(vout) i(vload)
.endc

.end
