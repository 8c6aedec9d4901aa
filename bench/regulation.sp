ldo regulation at 10 ua, 1 ma and 5 ma after power-up

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
xdut vin vref vout 0 ldo

* replica of the boost output device xmb3, driven from its gate and drain, so
* that its current reads the same on the schematic and the extracted core
ereplica_gate replica_gate 0 xdut.xloop.xcore.sense 0 1
ereplica_drain replica_drain 0 xdut.gate 0 1
vreplica replica_drain replica_sink dc 0
xreplica replica_sink replica_gate 0 0 sg13_hv_nmos w=80u l=0.6u ng=8

* loads of 10u 50u 300u 1m 3m 5m, each held 50 us
iload vout 0 pwl(0 0 80u 0 81u 10u 130u 10u 131u 50u 180u 50u 181u 300u 230u 300u 231u 1m
+ 280u 1m 281u 3m 330u 3m 331u 5m 380u 5m)

.tran 0.1u 380u 0 0.2u

.control
save v(vout) i(vreplica) @iload[current]
run
meas tran v_10u avg v(vout) from=125u to=130u
meas tran v_1m avg v(vout) from=275u to=280u
meas tran v_5m avg v(vout) from=375u to=380u
let worst = max(abs(v_10u - 1.2), max(abs(v_1m - 1.2), abs(v_5m - 1.2)))
let error_pct = 100 * worst / 1.2
echo "error_pct = $&error_pct"

* late window of each load, to show that the loop has settled
foreach window 125u 175u 225u 275u 325u 375u
  meas tran ripple pp v(vout) from=$window to=$window+5u
  let ripple_mv = 1000 * ripple
  echo "ripple_mv = $&ripple_mv"
end

* boost pull-down after each load step
foreach step 80u 130u 180u 230u 280u 330u
  meas tran boost_peak max i(vreplica) from=$step to=$step+20u
  let boost_peak_ua = 1e6 * boost_peak
  echo "boost_peak_ua = $&boost_peak_ua"
end

set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) @iload[current]
.endc

.end
