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

* replicas of the boost output device xmb3 and of stage 2's xm5, driven from
* their gates and drains, so that their currents read the same on the
* schematic and the extracted core
eboost_gate boost_gate 0 xdut.xloop.xcore.sense 0 1
eboost_drain boost_drain 0 xdut.gate 0 1
vboost boost_drain boost_sink dc 0
xboost boost_sink boost_gate 0 0 sg13_hv_nmos w=80u l=0.6u ng=8
estage_gate stage_gate 0 xdut.xloop.xcore.n1 0 1
estage_drain stage_drain 0 xdut.gate 0 1
vstage vin stage_source dc 0
xstage stage_drain stage_gate stage_source vin sg13_hv_pmos w=4u l=4u ng=1

.tran 0.1u 420u 0 0.1u

.control
save v(vout) i(vboost) i(vstage)
run
meas tran vout_max_v max v(vout) from=150u to=420u
meas tran vout_min_v min v(vout) from=150u to=420u
meas tran boost_peak_a max i(vboost) from=150u to=420u
meas tran stage_peak_a max i(vstage) from=150u to=420u
let boost_peak_ua = 1e6 * boost_peak_a
let stage_peak_ua = 1e6 * stage_peak_a
echo "boost_peak_ua = $&boost_peak_ua"
echo "stage_peak_ua = $&stage_peak_ua"
.endc

.end
