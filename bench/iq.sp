ldo ground current at no load

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
xdut vin vref vout 0 ldo

.tran 0.1u 200u 0 0.5u
.meas tran iq_ua avg par('-i(vin)*1e6') from=180u to=200u
.meas tran vout_v avg v(vout) from=180u to=200u
.meas tran ripple_mv pp par('1e3 * v(vout)') from=150u to=200u

.control
run
.endc

.end
