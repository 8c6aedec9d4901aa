ldo loop gain from 10 ua to 5 ma at two breaks, and the cc loop alone

.include ../spice/ldo.spice
.include fixture.spice

vin vin 0 dc {vdd}
xvref vref 0 bench_vref
xcload vout 0 bench_cload
* load that fades out below 1 v
.param iload=10u
bload vout 0 i={iload} * min(1, max(0, v(vout)))
xdut vin vref vout 0 vfb inn cc drive pg ldo_loop

* middlebrook double injection at each break
vbreak1 inn vfb dc 0 ac 0
ibreak1 0 vfb dc 0 ac 0
vbreak2 pg drive dc 0 ac 0
ibreak2 0 drive dc 0 ac 0
vbreak3 cc vout dc 0 ac 0
ibreak3 0 vout dc 0 ac 0

.control
* operating point from a power-up transient, because newton finds non-regulating ones
optran 0 0 0 100n 200u 0
save vout vfb inn cc drive pg i(vbreak1) i(vbreak2) i(vbreak3)
set wr_singlescale
set wr_vecnames
* every break unless the configuration names some (signoff/ldo_core.toml)
set breaks = ( 1 2 3 )
if $?loopgain_breaks
  set breaks = ( $loopgain_breaks )
end
foreach load 10u 50u 300u 1m 5m
  alterparam iload = $load
  reset

  * the operating point must be the regulating one, or the margins mean nothing
  op
  let vout_op = v(vout)
  echo "vout_op_v = $&vout_op"
  set regulating = 0
  if abs(vout_op - 1.2) < 0.02
    set regulating = 1
  end

  * break 1 at vfb/inn, break 2 at drive/pg, break 3 at the cc plate
  foreach break $breaks
    set forward = inn
    set return = vfb
    if $break = 2
      set forward = pg
      set return = drive
    end
    if $break = 3
      set forward = cc
      set return = vout
    end

    alter vbreak$break acmag = 1
    alter ibreak$break acmag = 0
    ac dec 40 1 1g
    let voltage_gain = -v($return) / v($forward)
    set voltage_plot = $curplot
    alter vbreak$break acmag = 0
    alter ibreak$break acmag = 1
    ac dec 40 1 1g
    let current_gain = (1 + i(vbreak$break)) / (-i(vbreak$break))
    let voltage_gain = {$voltage_plot}.voltage_gain
    alter ibreak$break acmag = 0

    let gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    let gain_db = db(gain)
    let phase_deg = 180 / pi * cph(gain)

    * cc loop with the main loop closed, judged at every crossing
    * a loop that never reaches unity gain reads as 180 degrees of margin
    if $break = 3
      let cc_peak = vecmax(mag(gain))
      let cc_pm = 180
      let cc_gm = 1000
      let crossings = 0
      let point = 1
      while point < length(gain_db)
        if gain_db[point] * gain_db[point - 1] le 0
          let crossings = crossings + 1
          let cc_pm = min(cc_pm, 180 + phase_deg[point])
        end
        if (phase_deg[point] + 180) * (phase_deg[point - 1] + 180) le 0
          let cc_gm = min(cc_gm, -gain_db[point])
        end
        let point = point + 1
      end
      echo "cc loop at load $load"
      echo "cc_loop_gain = $&cc_peak"
      echo "cc_crossings = $&crossings"
      echo "cc_pm_deg = $&cc_pm"
      if cc_gm < 1000
        echo "cc_gm_db = $&cc_gm"
      end
      continue
    end

    if $load = 10u | $load = 5m
      wrdata loopgain_{$load}_break{$break}.dat gain_db phase_deg
    end
    meas ac ugf_hz when gain_db=0 fall=1
    meas ac phase_at_ugf find phase_deg at=ugf_hz
    let pm = 180 + phase_at_ugf
    let dc_gain = gain_db[0]
    echo "break $break at load $load"
    if $regulating > 0
      echo "pm_deg = $&pm"
    else
      echo "operating point is not regulating at load $load"
      echo "pm_deg = nan"
    end
    echo "dc_gain_db = $&dc_gain"
    let lagging = phase_deg le -180
    if vecmax(lagging) > 0
      let gm = -vecmax(gain_db + 1000 * (lagging - 1))
      echo "gm_db = $&gm"
    end
  end
end
.endc

.end
