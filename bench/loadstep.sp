ldo load step from 50 ua to 3 ma and back

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
vload vout load dc 0
iload load 0 pwl(0 0 80u 0 81u 50u 110u 50u 111u 3m 140u 3m 141u 50u 170u 50u)
xdut vin vref vout 0 ldo

* replica of the boost output device xmb3, driven from its gate and drain, so
* that its current reads the same on the schematic and the extracted core
ereplica_gate replica_gate 0 xdut.xloop.xcore.sense 0 1
ereplica_drain replica_drain 0 xdut.gate 0 1
vreplica replica_drain replica_sink dc 0
xreplica replica_sink replica_gate 0 0 sg13_hv_nmos w=80u l=0.6u ng=8

.tran 0.1u 170u 0 20n

.control
save v(vout) i(vload) i(vreplica)
run
meas tran boost_peak_a max i(vreplica) from=110u to=140u
let boost_peak_ua = 1e6 * boost_peak_a
echo "boost_peak_ua = $&boost_peak_ua"
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout) i(vload)
.endc

.end
