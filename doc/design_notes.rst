Design notes
============

Each entry is a failure met while the regulator was built, with its cause and the fix taken. Revision 3 is described first, then revision 2, which gives the pass gate large-signal control. Figures of rejected options come from block testbenches run while the cells were sized (the loop with an ideal 0.5 uA bias, the reference with an NMOS diode load), which are not kept in the project. Figures of the design as it stands come from the sign-off run named in README.md (Results), or from ``signoff sim signoff/ldo.toml BENCH --corner CORNER`` where a testbench is named.

Revision 3
----------

Revision 3 changes the compensation and one port of the drawn core, and leaves the blocks, sequencing and current budget of revision 2 as they are.

Cc loop
   The top plate of Cc is the port cc of ldo_core and ldo_loop, and ldo ties it to VOUT. The loopgain testbench breaks the loop there as a third Middlebrook break, which opens the Cc branch alone while the main loop through the divider stays closed. It prints the largest return ratio of the Cc loop (cc_loop_gain) and the smallest phase margin over its unity-gain crossings (cc_pm_deg), read at the first point of the 40-a-decade sweep past each crossing, and the own row cc_loop_margin holds cc_pm_deg to 45 degrees. With the Cc branch open the main loop loses its compensation, so the return ratio rises at 20 dB a decade to a resonant peak (cc_loop_gain of 4.2 to 80 on the schematic with Cm of 24 pF) and is not a plateau. The hand bound (Cc/Cm) gm5 Rn of 0.5 describes the plateau of a simpler model and is replaced by the measured margin. The third break costs about a third of the loopgain testbench's time, so signoff/ldo_core.toml, whose row reads the main loop, leaves it out, and signoff/ldo.toml opens the Cc loop with the same extracted core.

Cm
   Cm is 24 pF instead of 20 pF, with the soft-start feedforward into drive at seven units, which keeps it at 1.2 Cm/Css. With Rn at 800 kOhm, the worst phase margin on the schematic rises from 50.4 to 56.1 degrees (ff, 125 C, 3.3 V), cc_pm_deg is at least 59.3 degrees (ss, -40 C, 3.3 V), undershoot stays at 181.7 mV (ss, 125 C, 1.5 V), and start-up settling at ss, -40 C, 1.5 V, 5 mA is 48.99 us against 50 us (``signoff sim`` of the loopgain, loadstep and startup testbenches with ``--schematic`` on a copy of the tree). The extracted figures of the circuit as it stands are in the sign-off run of README.md, Results.

Start-up settling
   With Cm at 24 pF and seven units of feedforward, the whole run with the extracted core missed startup_ends_settling: 51.29 us at ss, -40 C, 1.5 V, 5 mA against 50 us, while the worst phase margin there was 51.03 degrees. At 1.5 V and 5 mA the pass gate must fall about 1 V below VIN, and during the soft start the output rises only as fast as the pull-down on drive discharges Cm (dVOUT/dt = I/Cm), so the output lags the reference and then overshoots while n1 leaves the rail. The feedforward into drive was raised so that it also pays for the pass gate's fall (startup testbench at ss on the schematic, on a copy of the tree): eight units gave 47.84 us, nine 46.67 us and ten 45.48 us. With ten units the highest start-up overshoot was 1.225 V (ff, -40 C, 1.5 V), and the dip rows at ss held (dip testbench, 35.16 us settling at most). The feedforward flows only while Css charges, so the loop at rest is unchanged. Ten units are kept, and the extracted figure is 48.26 us (ss, -40 C, 1.5 V, 5 mA) (sign-off run of README.md, Results).

   Four other changes were tried first, each on the schematic at tt, ss and ff on a copy of the tree:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Worst phase margin
        - Cause of rejection
      * - Rn of 500 kOhm
        - 45.6 degrees (ff, 125 C)
        - A smaller Rn moves the zero of the n1 shunt up, and at ff and 125 C the drive/pg crossing loses the phase that the zero gave. At ss, -40 C, 3.3 V it had given 66.5 degrees.
      * - Rn of 650 kOhm
        - 50.25 degrees
        - Too little gain in margin for the lost undershoot.
      * - Rz of 20 kOhm
        - 50.0 degrees
        - The Cc zero moves down, but the drive/pg crossing is set by Cm.
      * - Cm of 25 pF, feedforward of seven units
        - 56.6 degrees
        - Start-up settling at ss, -40 C, 1.5 V, 5 mA grew to 51.09 us against 50 us, and undershoot to 181.6 mV.

Time step at run's edge
   With ten units of feedforward, two runs of the whole run with the extracted core stopped with a time step too small at vref, both at tt and 125 C at the instant the run latch switched (regulation testbench at 3.3 V, and startup testbench at 2.5 V and 5 mA, sample 7), 1.5 to 1.7 us after the supply ramp ended. Both decks stopped the same way when run again alone. The latch output run_n had no wire load, unlike every other node of the latch, and with 20 fF on it both decks ran to the end. Method trap or an abstol of 1e-13 also let the regulation deck end, and maxord=2 did not, so the simulator options are unchanged.

Operating point of the loopgain testbench
   The loopgain testbench takes its operating point from the state 200 us after a supply step (optran). The soft-start diode XMFD discharges Css with a current that falls roughly as 1/t, and the feedforward copies it into drive and nd, so that state still moves slowly. With the same deck at ss, -40 C, 3.3 V and 10 uA on the extracted core, the drive/pg margin was 36.4 degrees from a 40 us transient, 43.5 degrees from 60 us and 50.43 degrees from 200 us, and the output of the operating point 1.1957, 1.1991 and 1.2002 V (one-off runs of the deck of the sign-off run). A transient step of 1 us or 0.4 us instead of 0.1 us changed the margins by under 0.01 degrees. The margin printed is that of the state 200 us after power-up, and the trend suggests it rises further as Css empties, which was not run. Within about 100 us of power-up the loop at light load has less margin than the row shows, and settled_ripple and the start-up rows are what hold it there.

Heavy step at ss
   The model train at ss stopped ``make records``: after the step from 10 uA to 5 mA the output still moved by 2.66 mV over the last 5 us of the 40 us hold. The transistor train at ss (train testbench on the extracted core at 1.5 V and -40 C, one-off ``signoff sim`` run) does the same: the output falls to 1.041 V, climbs at about 9 mV/us, overshoots to 1.234 V about 20 us after the edge and still moves by 2.08 mV at the end of the hold. A climb of 9 mV/us is Cm of 24 pF discharged by about 0.2 uA, which points to the pass gate falling at the rate of M6 alone, with the boost not firing. The holds of the train are now 60 us, so that each transition of the record starts from a settled output. The dip below 1.08 V misses the plan's window for load steps within 10 uA to 5 mA, no row holds that step, and it is listed in signoff/pending (heavy_step_window). The 24 pF of Cm makes the climb about 20% slower than the 20 pF of revision 2.

Crossings
   The crossings of process against passives were run again on revision 3, outside the sign-off, from a copy of the tree whose ss corner takes bcs passives and whose ff corner takes wcs passives, with ``signoff sim`` of the iq, vout, regulation, dropout, loopgain, loadstep and startup testbenches at both supply and temperature ends on the schematic. The vout testbench ran with the ten units of feedforward that the circuit has, the others with seven (Start-up settling), which changes only the start-up figures. Every row those testbenches hold was met, undershoot_stretch aside. The worst figures over both crossings: ground current 11.64 uA (ff with wcs passives, where the row does not apply), noload_ripple 0.297 mV, function 0.171%, settled_ripple 0.062 mV, dropout 117.9 mV with pass_error_pct at most 0.170% and run clearing at 1.30 to 1.31 V, phase margin 55.48 degrees (ss with bcs passives, 125 C, 3.3 V), cc_pm_deg 60.4 degrees, undershoot 177.3 mV, start-up settling 44.1 us with 1.238 V of overshoot, and output accuracy from 1.1749 to 1.2255 V at 3 sigma of 30 samples (ff with wcs passives and 3.3 V, at -40 and 125 C; 1.1771 to 1.2229 V at ss with bcs passives).

Ready
   The trim logic's reset (ready) will be made in ldo_bias from run and VOUT, so ldo_core has no port for it.

Revision 3 attempts
-------------------

None of the following reached the output window of 1.08 to 1.32 V on load releases and supply edges, so no new cell is in the circuit and release_overshoot, release_dip, supply_edge_high and supply_edge_low stay open. Each attempt was run on the schematic at tt, ss and ff with ``signoff sim`` on a copy of the tree, and the netlists are not kept.

Load release
   .. list-table::
      :header-rows: 1

      * - Attempt
        - Worst peak, worst dip
        - Cause
      * - Spike detectors on VOUT, 1 pF each into nodes pre-biased at 20 nA, the rise path mirrored 20 times into drive and the fall path once into sense, each with a dead zone of twice the pre-bias
        - 1.495 V (ss, 125 C, 1.5 V, 5 mA), 0.998 V (ss, -40 C, 3.3 V, 5 mA)
        - A 20 nA diode is a 0.5 uS conductance, so the detector node follows the output for about 4 us before its device conducts the capacitor current.
      * - Rise path of 2 pF, mirrored 80 times
        - 1.508 V, 0.995 V
        - The dead zone holds the lift mirror at zero gate drive, so its gate must swing a threshold at tens of nA first. Its 17.5 uA came 0.25 us after the output peak.
      * - M5 of 16 um by 1 um, with a clamp on drive from a pass-device replica (two stacked PMOS diodes at 20 nA)
        - 1.355 V, 0.712 V
        - M5, the clamp and the boost form a relaxation oscillator of about 1 us period, and at 1.5 V and -40 C the two stacked thresholds exceed VIN and the clamp's level collapses to ground.
      * - M5 of 8 um by 2 um, no clamp
        - 1.392 V, 0.867 V
        - M5 lifts pg past the light-load level, and the pass device is off for 0.3 to 0.5 us while 50 uA discharges the 100 pF.

   A fall detector of 2 pF mirrored four times into sense left the undershoot at ss, 125 C, 1.5 V unchanged (181.5 against 181.8 mV).

Supply edges
   Supply-slope copies were built as a sensor of 1 pF from VIN into a node held by an NMOS diode (rise) and an NMOS common-gate device into a PMOS diode (fall), with copies of 8 units on n1 in both directions, a lift mirror of 18 into drive and 0.75 units into sense, each with a dead zone. A capacitor from VIN into a PMOS diode on VIN, as first planned for the fall, carries no current, because the diode node follows VIN.

   .. list-table::
      :header-rows: 1

      * - Attempt (edges testbench at ss)
        - Highest, lowest
        - Cause
      * - Two capacitors, PMOS fall diode on VIN, about 8 nA pre-bias, fall node held at VIN while run is low
        - 1.698 V, 0.478 V
        - The fall sensor is blind, and the held node took about 150 us to recover at 4 nA into 1.3 pF.
      * - Single sensor, n1 copies of 10 units, lift 25, sense 0.75
        - 1.399 V, 0.799 V
        - The n1 copies differed at rest (39 against 48 nA), and the lift overdrove pg on the rise.
      * - Unit fingers, lift 18, sense 0.5
        - 1.377 V, 0.870 V
        - The fall pull-down is too weak at -40 C and 5 mA.
      * - n1 copies of 8 units, sense 0.75, lift devices 1 um by 0.5 um
        - 1.360 V, 0.961 V (tt 1.350 V, 0.984 V, ff 1.340 V, 1.001 V)
        - Sense must charge about 0.4 pF to 0.6 V at 0.1 uA from rest, about 2 us, and the same pull-down is too strong at 125 C and 10 uA. Start-up settling at ss, -40 C, 1.5 V, 10 uA grew from 45 to 54 us.
      * - As the last, with the sensor nodes held while run is low
        - start-up overshoot 1.514 V, dip overshoot 1.689 V at ss
        - Releasing the held sensor unbalances it, which fires sense and the n1 copy.

   The last copy improved both edges by about half but failed start-up settling, a row met today, so it is not in the circuit.

Supply rejection
   A capacitor from VIN to the pass gate, to make the gate follow VIN, was tried at 10 pF and at 30 pF (psrr testbench at tt, both supply and temperature ends, on the schematic). The rejection at 100 kHz and 1 mA stayed below 0.5 dB (0.23 to 0.44 dB with 10 pF, 0.18 to 0.42 dB with 30 pF). Without the capacitor it is 0.16 to 0.35 dB at tt with the extracted core (sign-off run of README.md, Results). Cm ties the gate to the output, so above the loop's crossover the gate sits at (C VIN + Cm VOUT)/Ct, with Ct the sum of C, Cm and the gate-source capacitance, and the pass device acts as a conductance gm Cm/Ct + gds from VIN to VOUT. At 1 mA that conductance is far above the 63 uS of 100 pF at 100 kHz, and tripling Ct leaves it so. For 20 dB it would have to fall to about 6 uS, which needs Ct to exceed Cm by the ratio of gm to 6 uS, or a loop with gain at 100 kHz, which 14 uA of ground current does not pay for. psrr_stretch stays open.

Revision 2
----------

The first cut regulated small-signal at every corner, but its pass gate was not under control in large signal. The gate (pg) is tied to the output by Cm, pulled down by stage 2 and by the boost, and pulled up by M5 only once n1 falls. Revision 2 keeps the five blocks and changes how the regulator starts, how stage 1 carries a supply slope and how the loop is judged.

Sequencing
   ldo_bias drives run to ldo_core. run is low while the reference is down (hold_n low), while VIN rises faster than about 0.045 V/us (the slope detector, 1 pF into a pre-biased diode against 60 nA), and until VIN has risen above 1.45 V (VIN over an rhigh divider against VREF, with a 3 us delay on the rising side). A latch sets run once all three allow it and holds it through later supply edges, so a slope alone never clears it. hold_n clears it, and so does VIN falling below 1.3 V, because the divider tap moves while run is high. The clearing level lies above the 1.23 to 1.27 V at which the pass device drops out at 5 mA, so the loop never meets a rising supply from dropout. The 150 mV of hysteresis covers 5 mA through a 30 Ohm source. On the rising side, 30 nA charges 0.1 pF on the supply node, a delay of about 3 us, because pbias lags a fast rise of VIN. When VIN collapses, XMREARM drags hold_n down with VIN, so the start-up device fires again on the return. hold_n stays inside ldo_bias.

Hold-off
   While run is low, XMOFF holds drive at VIN, and XMSENSE holds the boost's sense node at ground so that nothing fights the hold-off.

Soft start
   The pair sees the reference through XRSS (1 MOhm) into XCSS (4 pF), which run holds empty. Once run rises, the output follows the 4 us RC rise and the boost stays in its proportional range. The charging current of XCSS is mirrored into drive (1.2 Cm/Css, raised in revision 3, Start-up settling) and into nd (1.2 Cc/Css), which are the currents that the rising output pushes through Cm and Cc, so the loop follows the soft start without slewing.

Stage 1
   The tail halves carry 2.5 uA each, so one half carries Cc times a 0.18 V/us supply slope (1.8 uA) at ss and -40 C. The tail devices are 2 um by 30 um units in moderate inversion, because Rs turns their mismatch into offset.

Stage 2 and boost
   The stage-2 sink is 0.33 uA (two 2u/30u units). The boost is that of the first cut: XMB1, half of XM3 at the same L, fires when n1 rises a share of the mirror current above nd, and XMB3 pulls drive down with up to 40 times the sensor current.

Ports
   ldo_core and ldo_loop have drive (the drains of stage 2, the boost, the hold-off and the soft-start feedforward) and pg (Cm and the pass gate). ldo joins them. ldo_bias has the ports vin, vref, vss, ibias and run, since the supply level is judged against VREF.

Breaks
   The loopgain testbench breaks the loop at vfb/inn and at drive/pg and prints pm_deg for each break at every load, so phase_margin judges both. The drive/pg break opens the Cc loop through nd as well, and the vfb/inn break leaves it closed. At vfb/inn the loop crosses over at 26 to 42 kHz with at least 81.9 degrees. At drive/pg it crosses over at 184 to 496 kHz with at least 50.4 degrees and 8.9 dB of gain margin on the schematic, both worst at ss, -40 C, 3.3 V and 10 uA, and with at least 46.1 degrees with the extracted core (Drawn core).

   The circuit opened at drive/pg has no right-half-plane pole. Its return ratio, swept from 1 Hz to 1 GHz with continuous phase, is below 0 dB wherever its phase is at or beyond -180 degrees, so its Nyquist plot does not encircle -1, and the closed loop is stable (settled_ripple and noload_ripple). By the Nyquist criterion the opened loop then has no pole in the right half-plane. A pole-zero analysis of the opened circuit was tried once at tt and did not run, because with pg held at its operating point drive has a DC gain of about 25,000 and its operating point did not converge.

Ground current at tt is 10.1 uA (iq testbench, in the sign-off run of README.md, Results).

Crossings
   The crossings of process against passives were run once outside the sign-off, from a copy of signoff/ldo.toml whose ss corner takes bcs passives and whose ff corner takes wcs passives, on the iq, vout, regulation, dropout, loopgain, loadstep and startup testbenches at both supply and temperature ends (``signoff sim`` on that copy, on the schematic, before the supply-level latch took its final levels and before ldo_core was drawn). ss transistors at -40 and 125 C, and ff transistors at 1.5 V, are already part of every row. Every row those testbenches hold was met at both crossings, undershoot_stretch aside. The tightest figures were at ff with wcs passives: phase margin 48.3 degrees (3.3 V, -40 C), output accuracy 1.1677 V at 3 sigma (3.3 V, -40 C), start-up settling 43.0 us in the mismatch samples, and 11.7 uA of ground current. At ss with bcs passives the phase margin was 53.2 degrees and the output accuracy 1.2290 V.

Revision 2 attempts
-------------------

Boost
   Four sensor variants were tried against the original XMB1, on the loadstep, regulation and iq testbenches. A current comparator of unit gain held no-load limit cycles of 69 to 112 mV and drew 11 to 16.6 uA. A gain of 4 drew 40 uA. An NMOS level shift of 0.7 V on the XMB1 gate made a hair trigger that oscillated at tt and 125 C. The comparator with M6 at 0.33 uA still cycled (about 200 mV) and drew 18 uA. The original XMB1 is kept. It fires at every corner, ss, -40 C and 1.5 V included (boost_peak_ua of the regulation testbench, 1.2 to 2.8 uA on the larger steps there, 12.9 uA on the loadstep step), with no limit cycle at no load (noload_ripple).

Start-up
   The soft start with the feedforward into drive and nd met both start-up rows at every corner. A shorter XRSS (240 um) raised the overshoot and was reverted. Raising M6 from 0.1 to 0.33 uA took the settling at ss, -40 C, 1.5 V and 5 mA from 53.7 to 44 us.

Return from a dip
   The beta multiplier keeps running at 1.0 V, so run stayed high, the loop drove the pass gate to 0 V and the output followed VIN back up to 2.25 V (ss, 3.3 V, 125 C). A supply-level comparator was added to the run latch, and its levels were settled in steps, each on the dip, startup and dropout testbenches.

   .. list-table::
      :header-rows: 1

      * - Levels
        - Result
      * - trip at 1.3 V, 7 us delay
        - every dip row met, but the dropout testbench read the trip (112 mV) instead of the pass device (50 to 75 mV)
      * - trip at 1.15 V, 4 us delay
        - a return edge after a dip to 1.0 V was seen by the slope detector 2 us late, because its diode started from 0 V, and the output reached 1.73 V (ff, 3.3 V, 125 C). The diode was then held at its threshold by 15 nA.
      * - set at 1.3 V, cleared at 1.1 V
        - without hysteresis a slow ramp through 20 Ohm at 5 mA had set run six times at ff. With it, once. A dip to 1.25 V no longer cleared run, and the return from dropout reached 2.09 V (ss, 3.3 V, 125 C, 5 mA).
      * - set at 1.45 V, cleared at 1.35 V, 3 us delay
        - the dip to 1.25 V cleared run, but the fall to 1.25 V drove the detector node to -0.7 V through its capacitor, the detector was blind for 5 us of the return and the output reached 1.52 V (ff, 3.3 V, -40 C, 10 uA). XMCLAMP now holds the node near 0 V. The 100 mV of hysteresis let run chatter again through 20 Ohm (two or three rising edges).
      * - set at 1.45 V, cleared at 1.3 V
        - every dip row met at depths of 0, 1.0 and 1.25 V, and one rising edge of run on 1 ms ramps through 20 Ohm at 5 mA at every corner and temperature end (one-off runs of the startup testbench). Kept.

   With run cleared at 1.3 V, the dropout testbench reads the clearing level (113 to 119 mV), not the pass device. Between the two levels the latch has two DC solutions, and a DC sweep of VIN jumped to the off one, so the dropout testbench lets VIN fall at 0.05 mV/us in a transient instead. That reads within 0.1 mV of the static sweep at tt.

Time step on vref
   With the level comparator's gate straight on vref, about one run in 360 stopped with a time step too small at vref, at the instant the comparator switched (vout testbench at ff, -40 C, 1.5 V, sample 4, and at tt, -40 C, 3.3 V, sample 11, and dip testbench at ss, -40 C, 3.3 V, 10 uA, on the extracted core). A wire load of 100 fF on vref only moved the failure to another sample, and a 1 TOhm shunt on every node (ngspice's rshunt) to the dip run. With the comparator's gate on an ideal source instead, the dip run ended normally, so the gate was fed from vref through 100 kOhm of rhigh with 0.15 pF to ground. The dropout testbench at tt and -40 C then stopped the same way at the instant run cleared, when XMSS empties the soft start through XRSS. A 1 pF MIM capacitor on vref in ldo_bias, with the filtered comparator gate, lets all four runs end normally without any change of simulator options.

Supply edges
   On a rise, Cm and Cc carry about 5.4 uA into the output (0.18 V/us against 13 uA of light load) while the pass gate lags by about 40 mV. On a fall, pg must fall with VIN, but only M6 pulls it down, so it is held above VIN by Cm and the drain junction and the pass device turns off. The mirror also passes the Cc current of the falling nd to n1, which turns M5 on and keeps the boost off. Attempts, on the edges testbench: Cn 14 pF with Rn 80 kOhm (1.54 V high, 0.50 V low, phase margin 39 degrees, undershoot 400 mV), 10 pF from VIN to pg (1.86 and 0.55 V), a faster pull-up of two series PMOS thresholds (no change) and M5 doubled (1.85 and 0.57 V). Both rows stay open. A fix needs a pull-down of pg that follows a falling VIN at Cm S (3.6 uA) and a capacitance of about Cc on n1 that does not slow the Cc loop.

Load release
   After a 5 mA to 10 uA release, the Cc path drives n1 down to about 0.77 V, M5 lifts pg to within 50 mV of VIN and the pass device turns off. The output then falls at about 0.13 V/us, and XMB1 fires only when n1 reaches VIN, about 3 us late. Attempts, on the release testbench: a pull-up boost (1.476 V peak, 1.016 V dip), M5 doubled (1.450 and 0.998 V), Cm of 30 pF (1.497 and 0.980 V) and a comparator boost (limit cycle). Both rows stay open.

Cc-loop bound
   (Cc/Cm) gm5 Rn is 1.52 at ff and 125 C (gm5 3.81 uS at 0.50 uA, Cc/Cm 0.5, Rn 800 kOhm), against 0.5. Rn of 80 kOhm with Cn 14 pF failed phase margin and undershoot. Rn of 250 kOhm with Cn 4.5 pF met the bound (0.48) and phase margin (56.8 degrees), but undershoot rose to 217 mV and the start-up settled in 52.5 us at ss (59 us at the supply ends). Rn of 400 kOhm with Cn 2.8 pF (bound about 0.76) settled in 47 to 53 us at ss with 1.267 V of overshoot. A larger Cn slows the unwinding of n1 after the soft start. Rn stayed at 800 kOhm with the bound open, and no ringing was seen in settled_ripple or noload_ripple. Revision 3 replaces the bound by the measured margin of the Cc loop (Revision 3, Cc loop).

Drawn core
----------

The first layout script drew two devices that the schematic no longer has (a threshold mirror and a stage-2 sensor copy), which LVS found. The tail rows were then rearranged so that both halves share one centroid, about 10 um apart before.

On the extracted core the phase margin at the drive/pg break falls from 50.4 to 46.0 degrees at ss, -40 C, 3.3 V and 10 uA (core_phase_margin). n1 is the sensitive node. Its 77 fF of wiring to nets other than nd costs about 3 degrees, while its 62 fF of coupling to nd helps (removing it gives 43.2 degrees). Cn placed under the mirror to shorten the n1 track gave 45.4 degrees, because it also cut that coupling, and moving the n1 track away from drive gained only 0.5 degrees. The figures come from one-off edits of the extracted netlist at that corner.

Revision 3 redrew the core with the cc pin, Cm of 24 pF in 120 units and the n1 track away from drive. With it the worst phase margin at the drive/pg break is 50.43 degrees at ss, -40 C, 3.3 V, 10 uA, and cc_pm_deg is at least 53.68 degrees at the same corner (sign-off run of README.md, Results), where the schematic gave 56.1 and 59.3 degrees at their worst corners (Revision 3, Cm). The run before the feedforward was raised to ten units gave 51.03 degrees at the drive/pg break.

The loopgain testbench takes its operating point from a transient (optran). With the n1 track away from drive, one run (tt, 1.5 V, -40 C, 300 uA) ended with a time step too small at ibias, although a plain transient of the same netlist settles at 1.2002 V. Small changes of the wiring can therefore turn a loopgain run into an error, which the sign-off reports as a failed run.

Behavioural model
-----------------

model/ldo.va follows the transistor circuit node for node at n1, nd, the Cc branch, the n1 shunt, the boost diode and pg, and lumps the bias, the run sequencing and the soft start away. Its parameters come from block runs of the extracted core and the schematic pass device and divider at the corner of the run (bench/model.tcl). Capacitances and resistances are read from AC admittances at n1, nd, sense and the output with the output and pass gate held, the amplifier gain and its dominant pole from the error at inn, and the device laws of stage 2, the boost sensor, the boost diode and the pass device from a forced sweep of n1 and a DC sweep of the pass gate, each fitted with an interpolated weak-to-strong inversion law through three points.

The first cut had no node for the boost diode, so the boost followed n1 at once. The transistor boost waits about 80 ns while XMB1 charges the gates of XMB2 to XMB4 (sense, 0.18 pF) up to their threshold, and the first dip of the output forms in that time. Without it the model undershoot was 32% below the transistors' at tt. The sense node with its measured capacitance brought the gap to 11%.

The first comparison read both waveforms after ngspice's linearize at the 0.1 us print step, which cut the 50 ns first dip of the transistor output, so ff showed 32% with the sense node in place. The undershoot is now read on the raw time points of both runs, and the model lies 14.0 to 14.5% below the transistors at tt, ss and ff (signoff sim signoff/ldo.toml model --corner tt,ss,ff). The remaining gap has not been traced. One candidate is the tail boost through XMB4, which the model folds into the measured ratio of boost current to sensor current instead of following it in time.

Compensation
------------

The loop has three gain stages: the input pair into the mirror (node n1), stage 2 (node pg) and the pass device (node vout). Two options were tried on the loop-gain testbench.

.. list-table::
   :header-rows: 1

   * - Option
     - Result at tt
     - Outcome
   * - Undegenerated pair at 1 uA a side, Cc of 0.5 to 7 pF, Rz of 10 to 90 kOhm, Cm of 10 to 20 pF
     - every combination unstable at 10 uA. The first cut gave -47, -3, 26, 31 and 34 degrees from 10 uA to 5 mA, crossing over at 0.66 to 0.85 MHz.
     - rejected
   * - Pair split by Rs (590 kOhm of rppd between the tail halves, gm1 about 3 uA/V), Cc 10 pF with Rz 10 kOhm, Cm 20 pF, Cn 1.4 pF with Rn 800 kOhm on n1
     - phase_margin met at every corner and both supply ends, crossing over near 30 kHz (README.md, Results)
     - chosen

The parasitic capacitance of n1 (about 100 fF) put the pole of the Cc loop, gm5 Cc / (Cm Cn1), near 0.6 MHz, above the output pole at light load. A deliberate Cn on n1 moves that pole down, and the split-tail Rs lowers gm1 so that the crossover falls below the light-load output pole. Rs carries no DC current, so the tail keeps its headroom (lowest tail drain voltage in README.md, Results).

Loop and amplifier
------------------

Rs in rhigh
   Its -2300 ppm/K temperature coefficient raised gm1 at ff and 125 C and cut the gain margin at 10 uA to 8 dB. Rs is rppd, which restored 11 dB and more.

Rz of 90 kOhm
   It added about 6 degrees of phase margin but cut the gain margin at 10 uA to 4 to 7 dB at ff. Rz is 10 kOhm.

Late boost
   With Cn tied straight to n1, the boost fired late (223 mV undershoot, 26 uA peak). Rn in series with Cn (zero near 140 kHz) brought the undershoot to 130 to 146 mV and raised the light-load gain margin to 32 dB.

Slow n1 swing
   A mirror of low W/L lowered nd, so n1 had to swing further before the boost sensor turned on. The mirror is back at 40 um by 4 um.

No-load oscillation
   With a 1 uA divider the loop oscillated at no load (phase margin -15 degrees), because the output pole at 1 uA through the pass device fell below the crossover. The divider draws 3 uA (six units of 67 kOhm).

No-load limit cycle
   A boost sensor of 10 um by 0.5 um fired on the slow droop at no load and set up a 250 mV limit cycle, since stage 2 pulls pg down with only 0.1 uA and the boost latched through its tail device. The sensor is 4 um by 1 um, which removed it at the corners and range ends that noload_ripple runs. At no load the output still limit-cycles at ss with 3.3 V inside the temperature range. The pass device then carries only the divider's current, M5 lifts pg to VIN and turns it off, and the boost fires only once the output has fallen.

Operating point of the AC testbenches
   Newton iteration and gmin or source stepping found non-regulating solutions (1.156 V at ss, 3.3 V and 10 uA) or failed at other corners. The loopgain and psrr testbenches take the operating point from a 200 us transient from a supply step (``optran``), so that the self-biased reference and the hold-off start as they do at power-up. They load the output through a source that fades out below 1 V, so that the transient does not drag the output far below ground, and give no phase margin or rejection unless the output sits within 20 mV of 1.2 V.

Reference
---------

Supply sensitivity
   With the core devices at L of 2 um, ibias moved 10% between 1.5 and 3.3 V at tt, because the drain of XM2 follows the supply. At L of 4 um it moves 4.7%.

Late start
   The longer core puts about 2 pF on nbias, and a 0.5 um by 4 um start-up device then started the reference only at 1.31 V at ss and -40 C. At 2 um by 3 um it starts at 1.17 V, and leaves 11 pA at ff and 125 C.

Start-up latch on a fast step
   A 100 ns supply step left the start-up device on with 27 to 42 uA, because it flooded nbias and the sink on hold_n (then 1/50 of XM1) outran the pull-up (then 1/8 of XM4). The sink is 1/200 and the pull-up 1/4.

Start-up overshoot of the first cut
-----------------------------------

On a 10 us ramp to 2.5 V the output overshot to 1.50 to 1.67 V at every corner. Once hold_n releases pg, the pass device conducts and the output follows VIN. While VIN ramps at 0.25 V/us, nd follows VIN and Cc draws about Cc dVIN/dt (2.5 uA) out of nd. The mirror passes that current to n1, which exceeds the 2 uA tail, so n1 cannot fall and stage 2 cannot lift pg ahead of VIN. The row stayed open after four attempts in the first cut.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result (startup testbench)
   * - Reference filtered by 500 kOhm and 10 or 20 pF at inp
     - no change (1.56 V at tt), since the loop is not in control during the ramp
   * - Stage 2 device 2.5 and 10 times wider
     - 1.55 and 1.53 V at tt, and the wider one lost regulation
   * - Hold-off released later (XCHOLD raised from 96 fF to 0.94 pF)
     - both start-up rows met at tt, but the overshoot is missed at ff (earlier release) and the settling at ss (later release), as README.md (Results) shows. Kept.
   * - Tail doubled to 4 uA, and with Cc cut to 5 pF
     - 1.49 and 1.45 V at tt

A second cause was found later. The reference is up at a VIN of about 1.0 V, and XMHOLD then charges XCHOLD at about the slope of the ramp, so the hold-off never fully holds pg while the boost (output low, n1 high) sinks 9 to 26 uA against it. Revision 2 releases the pass gate through run only once VIN rises slower than the slope detector's threshold, holds the boost off while run is low and brings the output up along a soft start, which meets both start-up rows at every corner and temperature end. On a ramp slower than the threshold run sets while VIN still rises, and the output then follows the supply slope until the ramp ends, for the cause that keeps supply_edge_high open (Revision 3 attempts).

Slow recovery after load steps in the first cut
-----------------------------------------------

After each load step the output recovers at about 3 mV/us once the boost has let go, because pg slews at about 0.1 uA into Cm. 45 to 50 us after the 3 mA to 5 mA step at ss and 1.5 V the output still moves by more than the 2 mV of the own settled_ripple row (regulation testbench, README.md, Results). Stage 2 now sinks 0.33 uA and the tail halves carry 2.5 uA, and settled_ripple is met at every corner (README.md, Results).
