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

.tran 0.1u 450u 0 50n

.control
save v(vout) i(vload) i(vboost) i(vstage)
run
meas tran boost_peak_a max i(vboost) from=250u to=450u
meas tran stage_peak_a max i(vstage) from=250u to=450u
let boost_peak_ua = 1e6 * boost_peak_a
let stage_peak_ua = 1e6 * stage_peak_a
echo "boost_peak_ua = $&boost_peak_ua"
echo "stage_peak_ua = $&stage_peak_ua"
set wr_singlescale
set wr_vecnames
wrdata release.dat v(vout) i(vload)
.endc

.end
