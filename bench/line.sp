ldo line regulation at 1 ma

.include ../spice/ldo.spice
.include fixture.spice

* power-up to 1.5 v, 1 ma, then 0.3 v supply steps every 60 us up to 3.3 v
vin vin 0 pwl(0 0 10u 1.5 140u 1.5 142u 1.8 200u 1.8 202u 2.1 260u 2.1 262u 2.4
+ 320u 2.4 322u 2.7 380u 2.7 382u 3.0 440u 3.0 442u 3.3 500u 3.3)
xvref vref 0 bench_vref
xcload vout 0 bench_cload
iload vout 0 pwl(0 0 80u 0 81u 1m)
xdut vin vref vout 0 ldo

.tran 0.1u 500u 0 0.5u

.control
save v(vout)
run

* output at the end of each supply step
let levels = vector(7)
let index = 0
foreach plateau 135u 195u 255u 315u 375u 435u 495u
  meas tran level avg v(vout) from=$plateau to=$plateau+5u
  let levels[index] = level
  let index = index + 1
end
let line_mv_per_v = 1000 * (vecmax(levels) - vecmin(levels)) / 1.8
echo "line_mv_per_v = $&line_mv_per_v"

* plateau levels against supply, in a plot of their own
set tran_plot = $curplot
setplot new
let supply = 1.5 + 0.3 * vector(7)
let vout = {$tran_plot}.levels
setscale supply
set wr_singlescale
set wr_vecnames
wrdata line.dat vout
.endc

.end
