Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it by hand. A second reading of the plan added cases R1 to R4. Each finding below names the test or run that now covers it and its result. Rows and figures are those of the schematic in the sign-off run of README.md (Results), where the figures that no row judges are listed too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - The hand model of the loop used transconductances that 1 uA per side and 4 uA of stage 2 cannot give, so its stable region was false.
     - blocks phase_margin
     - Stage 2 runs at about 0.1 uA and an inner Miller capacitor Cm sits from pg to the output.
     - loopgain testbench at every corner and at VIN 1.5 and 3.3 V. phase_margin met.
   * - 2
     - A degenerated input pair leaves the tail with -0.05 to 0.10 V of drain voltage at ss, -40 C and 1.5 V.
     - blocks function and output_accuracy at ss
     - The pair is not degenerated.
     - vout testbench prints the tail drain voltage of every mismatch sample (lowest tail drain voltage in the results). function and output_accuracy met at ss. The pair is split by a resistor between its tail halves, which carries no DC current.
   * - 3
     - A degenerated pair multiplies the mirror offset by gm3/gm1 of about 5, and divider units 0.5 um wide add 5.7 mV.
     - can block output_accuracy
     - Undegenerated pair, divider units 1 um wide.
     - output_accuracy met (mean and 3 sigma, 30 samples at each corner). The mirror is not degenerated, and its area is raised instead (40 um by 4 um). Divider units are 2 um wide.
   * - 4
     - An ideal 5 mA sink on 100 pF drags the unregulated output far below ground before the pass device conducts.
     - blocks the start-up rows at 5 mA
     - The startup testbench loads the output with a resistor of 1.2 V over the load current. The other testbenches switch their current loads on after power-up.
     - startup testbench prints the lowest output (lowest output during start-up in the results), a few mV below ground.
   * - 5
     - Before the reference starts, Cm pulls pg towards the output, so the pass device conducts early and the loop enters regulation from dropout.
     - costs margin on startup_overshoot
     - A PMOS in ldo_core holds pg at VIN while hold_n is low.
     - startup testbench prints the largest VIN minus pg before the reference is up. It is above the 0.3 V aim at tt and ss, because the hold-off PMOS cannot conduct while VIN is below its threshold. Revision 2 holds drive at VIN through run and XMOFF, and startup_overshoot is met at every corner (C1).
   * - 6
     - A start-up NMOS of 1 by 0.6 um leaks 6 to 10 nA at ff and 125 C.
     - can block startup_device_off
     - The start-up device is a PMOS of 2 um by 3 um, gated by hold_n.
     - startup testbench. startup_device_off met at every corner.
   * - 7
     - A boost current of 0.2 uA drawn from one branch of stage 1 offsets the output by 10 to 40 mV.
     - can block output_accuracy
     - The boost sensor has zero gate-source voltage in steady state.
     - vout testbench prints the gate-source voltage of the boost sensor in every sample (README.md, Results). It is negative at every corner, so the sensor is off. output_accuracy met.
   * - 8
     - A four-port top cell ties vfb to inn inside an instance, so no testbench can break the loop, and the break drops the inn gate capacitance from vfb.
     - blocks the loopgain testbench
     - ldo_loop brings out vfb and inn. The loopgain testbench breaks there and puts a replica of the inn gate capacitance on vfb.
     - loopgain testbench uses double injection at the break, which keeps the inn gate capacitance in the loop, so no replica is needed. The settled_ripple row reads the transients for ringing (see R2).
   * - 9
     - Cm had no port in the drawn core, so it would escape layout and extraction.
     - costs margin
     - ldo_comp has a pg port and holds Cm inside ldo_core.
     - Cm is drawn in ldo_core (layout/ldo_core.tcl) and passes LVS in signoff/ldo_core.toml, so every row runs with its extracted wiring.
   * - 10
     - A loop crossing over at 0.3 to 1 MHz answers too slowly for the undershoot row without fast paths, and a model without the boost misses the transistors by about 25%.
     - blocks undershoot and model_agreement
     - Cm couples the output drop to pg, and the boost pulls pg down.
     - loadstep testbench at every corner and both supply ends. undershoot met, undershoot_stretch missed at ff. The peak boost pull-down current (in the results) stays below the 50 uA aim. The model is not built yet (signoff/pending).
   * - 11
     - At a minute a run, the rows take 134 run-minutes, and a fault on output_accuracy adds 11 more.
     - costs margin on the CI time
     - The vout run is kept short. The planted fault aims at function_typical, a single run.
     - The wall time of the whole signoff run is recorded with the results in README.md. One vout run takes under 1 s of one core (30 samples in 4.3 s of wall time and 23 s of CPU time, ``signoff sim signoff/ldo.toml vout --corner ss``).
   * - R1
     - Rows that the specification requires on the extracted core (dropout, phase margin, undershoot) can pass on the schematic alone, and a core with DRC or LVS errors would pass too.
     - blocks those rows once the core is drawn
     - A second configuration of kind analog for ldo_core will run the whole regulator with the extracted core and hold these three rows.
     - signoff/ldo_core.toml judges DRC, LVS and core_phase_margin on the extracted core, and ldo_core's layout key in signoff/ldo.toml puts the extracted core into every row of the regulator. A planted layout fault (the pair's gates crossed) is caught by LVS.
   * - R2
     - An inner loop through Cc can oscillate while the broken-loop phase margin looks good, and the undershoot and function rows would not see it.
     - can hide an unstable loop
     - The regulation testbench steps through 10 uA, 50 uA, 300 uA, 1 mA, 3 mA and 5 mA and prints the peak-to-peak output in the last 5 us of each load (ripple_mv).
     - settled_ripple is a row of signoff/ldo.toml at every corner and both supply ends, met in revision 2 (C2).
   * - R3
     - A regulator that never reaches 1.2 V passes every start-up row, because settling is measured against its own final value.
     - hides a dead regulator
     - The settling measurement fails unless the final output is within 1.164 to 1.236 V and flat over the last 20 us of a record of at least 150 us.
     - measure::settling in scripts/measure.tcl. tests/measure.test checks that a flat 0 V output and an output still climbing at the end both fail.
   * - R4
     - The pass-gate hold-off PMOS had no port to reach it, and its gate polarity was undefined.
     - blocks start-up hold-off
     - ldo_bias and ldo_core have a port hold_n, low while the reference is off and at VIN once it is up. The PMOS is placed in ldo_core.
     - startup testbench: hold_n releases pg once the reference is up at every corner (reference_starts and startup_device_off met).

Second round
------------

The first cut was measured on the schematic and its large-signal faults were traced (C1 to C7), and a second reading of the revision plan added R2-1 to R2-5. Figures are those of the sign-off run in README.md (Results) unless a testbench run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - C1
     - On a 10 us ramp at ff the boost sinks 9 to 26 uA against the hold-off while XMHOLD charges XCHOLD at about the ramp's slope, so the pass device conducts early (1.445 V).
     - blocks startup_overshoot
     - run releases drive only once the reference is up and VIN rises slower than the slope detector's threshold. XMSENSE holds the boost off while run is low, and the output follows a soft start.
     - startup rows at every corner and both temperature ends, startup_ends rows at 1.5 and 3.3 V, startup_mismatch rows. All met (highest peak 1.235 V, longest settling 48.5 us).
   * - C2
     - The boost peaks at 1.5 to 3 uA at ss, -40 C and 1.5 V, so recoveries take 30 us and the start-up settles in 66 us.
     - blocks startup_settling and settled_ripple
     - Stage-2 sink raised to 0.33 uA, tail halves to 2.5 uA.
     - regulation testbench prints boost_peak_ua on each of its six steps. settled_ripple met (0.063 mV worst), noload_ripple met (0.31 mV).
   * - C3
     - A release from 5 mA reaches 1.40 to 1.55 V and then dips to 1.01 V.
     - leaves the output range
     - Four attempts (design notes, Load release).
     - release_overshoot and release_dip, open (1.50 V, 0.998 V with the extracted core), in signoff/pending.
   * - C4
     - Supply edges reach the output (0.53 V on a 10 us fall at tt).
     - leaves the output range
     - Four attempts (design notes, Supply edges).
     - supply_edge_high and supply_edge_low, open (1.98 V, 0.39 V with the extracted core), in signoff/pending.
   * - C5
     - The vfb/inn break leaves the Cc loop through nd closed.
     - can hide an unstable loop
     - Second break at drive/pg.
     - loopgain testbench prints pm_deg at both breaks for every load. phase_margin met (46.1 degrees worst, with the extracted core).
   * - C6
     - A dropout read on a 1 mV/us fall is up to 20 mV high.
     - costs accuracy
     - VIN falls at 0.05 mV/us in a transient.
     - dropout testbench reads within 0.1 mV of a static sweep at tt. Since run clears below 1.3 V, the figure is that level less the output (dropout met, 119.2 mV worst). The pass device alone drops out at 50 to 75 mV (design notes, Return from a dip).
   * - C7
     - The reference restarts after a dip only through drain junctions.
     - can hide a start-up failure
     - XMREARM drags hold_n down with VIN, and the supply level clears run below 1.3 V.
     - dip rows at depths of 0 and 1.0 V, met (dip_reference at least 0.35 uA, dip_device_off at most 0.011 nA).
   * - R2-1
     - The mirror copies Cc dVIN/dt into n1 on a supply edge, more than the first cut's tail half.
     - blocks the supply-edge rows and start-up
     - Tail halves of 2.5 uA (Cc S is 1.8 uA at 0.18 V/us). Release only once VIN rises slower than the slope detector's threshold.
     - start-up rows met. The residue (Cc - C_n1) S is not absorbed, and the supply-edge rows are open.
   * - R2-2
     - A break between ldo_core's pg and the pass gate leaves a positive loop through Cm closed.
     - can hide a fault
     - Ports drive and pg, joined in ldo.
     - loopgain testbench breaks at drive/pg. phase_margin met. The opened circuit has no right-half-plane pole (design notes, Breaks).
   * - R2-3
     - The Cc loop has a flat gain (Cc/Cm) gm5 Rn above the Rn Cn corner.
     - can block settled_ripple, hidden at no load
     - Bound the gain at 0.5 or less, and print a no-load ripple.
     - noload_ripple met (0.31 mV). The bound is 1.52 at ff and 125 C and stays open (cc_loop_bound in signoff/pending).
   * - R2-4
     - hold_n cannot also mean that VIN has stopped rising.
     - blocks startup_device_off
     - hold_n stays inside ldo_bias, run is its own port.
     - startup_device_off and dip_device_off met.
   * - R2-5
     - A longer pass device quadruples its gate area.
     - costs margin
     - Not taken. The pass device stays at L of 0.5 um.
     - loopgain at 10 uA and noload_ripple met.

Revision 2 review
-----------------

The description of revision 2 in the design notes was read against the specification alone, hunting faults at limits, errors and mode changes. Its five findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - N1
     - When run rises, the nd feedforward sinks about 3 uA before the output can move, and the pair carries no current until the soft-start node passes Vgs plus the tail's Vdsat, so the boost may slam pg down.
     - can block the start-up rows
     - None needed on the figures below.
     - startup, startup_ends and startup_mismatch rows at every corner, both temperature ends, 10 uA and 5 mA. Met, highest peak 1.235 V, longest settling 48.5 us.
   * - N2
     - Once run is latched nothing limits the VIN slope. A rise from dropout (pass gate near 0 V) or a return from a dip that does not clear run reaches the output.
     - can block a row
     - run clears below 1.3 V, above the supply at which the loop drops out, so a return from dropout is a restart through the soft start. Supply edges within the working range are not fixed (design notes, Supply edges).
     - dip rows extended to a depth of 1.25 V, met. supply_edge_high open (1.98 V).
   * - N3
     - A dip into a band where the reference stops but run stays set would leave the rail dead.
     - can hide a fault
     - run clears below 1.3 V, above the level where the reference stops.
     - dip rows at depths of 0, 1.0 and 1.25 V. dip_reference and dip_settling met at every depth (37.7 us worst).
   * - N4
     - With VREF missing, the supply-level compare passes at any VIN and run is set, so the output rests at an undefined level.
     - can hide a fault
     - Not fixed. VREF must be present before the regulator is loaded.
     - one-off startup testbench runs with VREF at 0 V until 40 us. The output rests at 0.51 to 0.58 V at 10 uA and 125 C (ss and ff) and below 0.19 V at 5 mA. A late VREF then starts cleanly (peak 1.217 to 1.223 V, within 1% 8 to 18 us after its step).
   * - N5
     - Without hysteresis, a slow supply through a source resistance makes run chatter, because the load moves VIN across the trip point.
     - costs margin
     - run is set at 1.45 V and cleared at 1.3 V.
     - one-off startup testbench runs with VIN rising to 2.5 V in 1 ms and falling to 1.0 V in 1 ms through 20 Ohm at 5 mA, at ss and -40 C and at ff and 125 C. One rising edge of run at every corner and temperature end (up to six without hysteresis, up to three with 100 mV).

Third round
-----------

The landed revision 2 was measured with ldo_core extracted (L1 to L8, and L9 on revision 3), and the plan of revision 3 was read once more by hand (R3-5 is the finding of that reading on the large-signal control; the others concern the output trim, which is not built yet). Figures are those of the sign-off run in README.md (Results) unless a testbench run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - L1
     - Supply rising from 1.5 to 3.3 V in 10 us at 10 uA: the mirror copies Cc times the slope into n1, and M5 only keeps up with the current of Cm.
     - blocks supply_edge_high
     - Supply-slope copies on n1 and a lift into drive were built and failed (design notes, Revision 3 attempts). None is in the circuit.
     - edges testbench at 10 uA, 1 mA and 5 mA, every corner and both temperature ends. supply_edge_high open, 1.987 V (ss, -40 C, 10 uA).
   * - L2
     - Supply falling from 3.3 to 1.5 V in 10 us: pg needs about 4.5 uA of pull-down against the 0.33 uA of M6.
     - blocks supply_edge_low
     - A fall copy through sense and into n1 was built and failed (design notes, Revision 3 attempts). None is in the circuit.
     - edges testbench, as above. supply_edge_low open, 0.340 V (ss, -40 C, 10 uA).
   * - L3
     - A release from 5 mA to 10 uA in 1 us overshoots because pg needs about twice what M5 gives, then dips because M5 drives pg past its light-load level.
     - blocks release_overshoot and release_dip
     - Spike detectors into drive and sense, a clamp on M5 from a pass replica and a stronger M5 were built and failed (design notes, Revision 3 attempts). None is in the circuit.
     - release testbench from 3 mA and 5 mA to 50 uA and 10 uA, every corner and both ends. release_overshoot open, 1.498 V (ss, 125 C, 1.5 V, 5 mA). release_dip open, 0.994 V (ss, -40 C, 3.3 V, 5 mA).
   * - L4
     - The boost fires only once n1 is within 60 to 75 mV of VIN, after the undershoot minimum.
     - costs margin on undershoot_stretch
     - A fall detector into sense from the start of the step was built and left the undershoot unchanged (181.5 against 181.8 mV on the schematic).
     - loadstep testbench prints the boost's peak current (boost_peak_ua). undershoot_stretch open, 200.4 mV (ss, 125 C, 1.5 V).
   * - L5
     - The Cc loop's gain was a hand figure, and the worst phase margin with the extracted core was 46.05 degrees.
     - costs margin
     - Cc has its own port, and the loopgain testbench breaks it as a third break. Cm is 24 pF (design notes, Cm).
     - loopgain testbench prints pm_deg at both breaks and cc_pm_deg of the Cc loop at every corner, both supply and temperature ends and five loads from 10 uA to 5 mA. pm_deg at least 80.4 degrees at the vfb/inn break (ff, 125 C, 1.5 V, 5 mA) and 50.43 degrees at the drive/pg break (ss, -40 C, 3.3 V, 10 uA) and cc_pm_deg at least 53.68 degrees (ss, -40 C, 3.3 V), two crossings in every run and cc_gm_db at least 8.46 dB (row cc_loop_margin).
   * - L6
     - The dropout row reads the supply comparator's clearing level, so a weaker pass device would not move it.
     - can hide a fault
     - A second figure reads the pass device.
     - dropout testbench prints pass_error_pct, the output at 5 mA with VIN just above the clearing level against its value at 10 uA, and the clearing level (vin_clear_v). pass_error_pct from -0.060 to 0.160% (largest at ff, 125 C), run clearing at 1.301 to 1.310 V, dropout 113.5 to 118.9 mV.
   * - L7
     - Supply rejection falls 20 dB a decade to about 0.3 dB at 100 kHz, and a gate that tracked VIN would still leave about 5 dB from the pass device's output conductance against 100 pF.
     - stretch row, likely out of reach within 14 uA
     - A capacitor from VIN to the pass gate was built at 10 pF and at 30 pF and left the rejection at 100 kHz below 0.5 dB (design notes, Supply rejection). None is in the circuit. The loop has no gain left at 100 kHz, and a longer pass device would quadruple the gate area on Cm (R2-5).
     - psrr testbench. psrr_stretch open, 0.127 dB (ss, 125 C, 1.5 V).
   * - L8
     - On a fresh clone ``make sim BENCH=loadstep CORNER=ss`` stopped for want of the layout, ran the mismatch samples and let bad corner names through.
     - blocks the first command of README.md
     - sim builds the layout, runs no samples unless SAMPLES asks, and checks names exactly.
     - tests/make.test, and the first command of README.md on a fresh clone (.ci/run on a clean clone).
   * - L9
     - At no load, ss, 3.3 V, the output limit-cycles inside the temperature range. On ramps slower than the slope detector's threshold, run sets while VIN rises.
     - misses no row
     - Claims narrowed.
     - One-off iq and startup testbench runs. Both remain.
   * - R3-5
     - A detector ending on pg would sit outside the drive/pg break and inside the vfb break, so the two margins would describe different loops.
     - can hide a fault
     - No detector is in the circuit. Every attempt ended on drive or sense.
     - loopgain testbench at both breaks. No detector loop exists to open, so no detector run is made.

Revision 3 review
-----------------

The description of revision 3 in the design notes (the Cc port and its break) was read against the specification alone, hunting faults at limits, errors and mode changes. Its three findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - V1
     - A margin read at one crossing can miss a second crossing, and a loop with no crossing gives no margin at all.
     - can hide a fault
     - The Cc loop's margin is the smallest over all its unity-gain crossings, the number of crossings is printed (cc_crossings), a loop with no crossing prints its gain margin (cc_gm_db), and the break runs at every corner and load.
     - loopgain testbench. cc_crossings, cc_pm_deg and cc_gm_db printed at every corner, both ends and three loads.
   * - V2
     - A margin judged on the schematic core alone would not hold once the core is drawn, as the main loop lost 4.3 degrees.
     - costs margin
     - cc_loop_margin is a row of signoff/ldo.toml, so it is judged with the extracted core.
     - cc_loop_margin met, cc_pm_deg at least 53.68 degrees (ss, -40 C, 3.3 V), two crossings in every run and cc_gm_db at least 8.46 dB.
   * - V3
     - The trim logic's reset (ready), if made from VOUT, would reset the trim on a legal undershoot of 300 mV.
     - can block a row of the trim
     - ready must be latched once the output is up, or fall only below about 0.85 V with hysteresis.
     - Open. It belongs to the trim logic, which is not built yet, and is listed in signoff/pending.
