# inure-rail

inure-rail is a capacitor-less low-dropout regulator for the always-on 1.2 V domain of a battery-powered SoC, in IHP SG13G2 with sg13_hv devices only. It takes a 1.5 to 3.3 V cell rail and a 1.0 V reference, and holds 1.2 V into loads of 10 uA to 5 mA with 100 pF on chip, drawing under 14 uA of ground current at no load.

A two-stage error amplifier drives the gate of a PMOS pass device. Stability comes from indirect Miller compensation (Cc and Rz from the output into the mirror's diode node) and an inner Miller capacitor Cm from the pass gate to the output. Four transistors inside the amplifier's own branches form the slew-rate boost: when the output drops, they pull the pass gate down hard, and they carry no standing current of their own.

The input pair is split by 590 kOhm of rppd between the halves of its tail, which lowers its transconductance to about 3 uA/V and carries no DC current, so the tail keeps its headroom at 1.5 V. A 1.4 pF capacitor in series with 800 kOhm on n1 puts the pole of the Cc loop below the output pole at light load. Stage 2 runs at 0.1 uA, and the loop crosses over near 30 kHz. The boost sensor is a PMOS from n1 to a small diode with its gate on nd. n1 sits at nd in steady state, so the sensor is off, and a drop at the output opens it through Cc and the pair. The diode is mirrored 40 times onto pg and 0.75 times into the tail. The divider draws 3 uA, which also keeps the output pole above the crossover at no load.

```
 VIN ────┬──────────────────────┬─────────────────────┐
         │                      │                     │
   ┌─────┴─────┐  ibias   ┌─────┴────────────────┐ pg ┌┴─────────┐
   │ ldo_bias  ├─────────►│ ldo_core             ├───►│ ldo_pass │
   │ beta mult.│  hold_n  │  ldo_ea    (2 stage) │    │ PMOS     │
   │ start-up  ├─────────►│  ldo_boost (4 MOS)   │    └┬─────────┘
   └─────┬─────┘  VREF ──►│ inp                  │     │
         │       (10 k)   │  ldo_comp (Cc Rz Cm) │◄────┤ VOUT ──► load, 100 pF
         │          vfb ─►│ inn                  │     │
         │           ▲    └─────┬────────────────┘  ┌──┴──────┐
         │           └──────────┼───────────────────┤ ldo_div │
         │                      │                   │  5/6    │
 VSS ────┴──────────────────────┴───────────────────┴─────────┘
```

## Cells

Every cell is a hand-written SPICE subcircuit in spice/.

| Cell | Ports | Contents |
|---|---|---|
| ldo | vin vref vout vss | the regulator, ldo_loop with vfb and inn joined |
| ldo_loop | vin vref vout vss vfb inn | all blocks, with the loop open between vfb and inn |
| ldo_bias | vin vss ibias hold_n | beta-multiplier reference on rppd, start-up device, hold_n release |
| ldo_core | vin vss ibias inp inn vout pg hold_n | ldo_ea, ldo_boost, ldo_comp and the pass-gate hold-off PMOS |
| ldo_pass | vin pg vout | PMOS pass device with estimated wire loads |
| ldo_div | vout vfb vss | rhigh divider, vfb = 5/6 vout |

hold_n is low while the reference is off and at VIN once it is up. It turns off the start-up device in ldo_bias and releases the hold-off PMOS that keeps the pass gate at VIN during power-up.

## Results

<!-- results: written by scripts/results.tcl -->
From `signoff run signoff/ldo.toml` on commit 6760af3, finished 2026-12-24 04:56 UTC, verdict OPEN, 30 s wall time on 8 cores. Every figure is from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ground current at no load, from a transient after power-up | at most 14 | 6.5799 | uA | tt | 6.5799 | 6.5799 | met on the schematic |
| output at 1 mA, mean and 3 sigma of mismatch, before trim | at least 1.164, at most 1.236 | 1.2223 | V | ss, 3sigma of 30 samples | 1.1806 | 1.2223 | met on the schematic |
| VIN - VOUT at 5 mA where VOUT has fallen 1% below its light-load value | at most 300 | 95.779 | mV | ss temp=125 | 63.601 | 95.779 | met on the schematic |
| worst loop phase margin over loads of 10 uA to 5 mA with 100 pF | at least 45 | 71.898 | deg | ff vdd=1.5 | 71.898 | 77.797 | met on the schematic |
| output undershoot for a 50 uA to 3 mA load step with 1 us edges | at most 300 | 182.75 | mV | ff vdd=1.5 | 128.92 | 182.75 | met on the schematic |
| stretch goal for the same load step | at most 150 | 176.89 | mV | ff | 137.66 | 176.89 | missed on the schematic (stretch) |
| output change over VIN of 1.5 to 3.3 V at 1 mA, largest minus smallest, per volt | at most 5 | 0.029444 | mV/V | ss | 0.013333 | 0.029444 | met on the schematic |
| highest output during and after a 10 us supply ramp from 0 to 2.5 V | at most 1.32 | 1.4449 | V | ff iload=10u vdd=2.5 | 1.2265 | 1.4449 | missed on the schematic |
| time from the start of the supply ramp until the output stays within 1% of its final value | at most 50 | 66.348 | us | ss iload=5m vdd=2.5 | 22.023 | 66.348 | missed on the schematic |
| supply rejection at 100 kHz and 1 mA, stretch goal | at least 20 | -0.50977 | dB | ff | -0.50977 | -0.13099 | missed on the schematic (stretch) |
| largest output error from 1.2 V at 10 uA, 1 mA and 5 mA after power-up, typical corner | at most 3 | 0.0016667 | % | tt | 0.0016667 | 0.0016667 | met on the schematic |
| largest output error from 1.2 V at 10 uA, 1 mA and 5 mA after power-up, every corner | at most 3 | 0.095917 | % | ss | 0.0016667 | 0.095917 | met on the schematic |
| reference output current at the end of the start-up run | at least 0.1 | 0.36426 | uA | ss iload=10u vdd=2.5 | 0.36426 | 0.71577 | met on the schematic |
| current left in the reference's start-up device at the end of the start-up run | at most 10 | 0.011216 | nA | ff iload=10u vdd=2.5 | 8.7976e-10 | 0.011216 | met on the schematic |
| model undershoot against the transistor undershoot for the same load step and corner | at most 20 |  | % |  |  |  | not measured |
| peak-to-peak output over the last 5 us of each load (10 uA, 50 uA, 300 uA, 1 mA, 3 mA, 5 mA), so that an inner loop hidden behind the loop-gain break shows as ringing | at most 2 | 2.7034 | mV | ss vdd=1.5 | 0.0001664 | 2.7034 | missed on the schematic |

Other figures of the same run, which no row judges:

| Figure | Testbench | Least | Where | Greatest | Where |
|---|---|---|---|---|---|
| lowest drain voltage of the inp tail half, V | vout | 0.2714 | ss_sample_8 | 0.4711 | ff_sample_5 |
| lowest drain voltage of the inn tail half, V | vout | 0.2674 | ss_sample_22 | 0.4781 | ff_sample_11 |
| boost sensor standing current, nA | vout | 2.616e-15 | ss_sample_25 | 0.000231 | ff_sample_14 |
| boost peak pull-down current, uA | loadstep | 11.17 | ss_vdd_1.5 | 34.07 | ff_vdd_3.3 |
| overshoot on the 3 mA to 50 uA step, mV | loadstep | 99.85 | ss_vdd_3.3 | 247.7 | ff_vdd_1.5 |
| loop unity-gain frequency, Hz | loopgain | 2.421e+04 | ss_vdd_1.5 | 3.747e+04 | ff_vdd_3.3 |
| loop gain margin, dB | loopgain | 26.64 | ff_vdd_1.5 | 67.68 | ff_vdd_1.5 |
| DC loop gain, dB | loopgain | 88.46 | ss_vdd_1.5 | 91.63 | ff_vdd_3.3 |
| supply rejection at 1 kHz, dB | psrr | 29.76 | ss | 32.89 | ff |
| largest VIN minus pg before the reference is up, V | startup | 0.2846 | ff_iload_10u_vdd_2.5 | 0.7158 | ss_iload_5m_vdd_2.5 |
| lowest output during start-up, V | startup | -0.002466 | ss_iload_5m_vdd_2.5 | 0 | ff_iload_5m_vdd_2.5 |
<!-- end of results -->

The rows still open are listed in signoff/pending with their reasons: start-up overshoot at ff, start-up settling at ss, the recovery after a load step at ss and 1.5 V (settled_ripple, a row of the project's own), and the model's agreement, whose model is not built yet. The causes and the attempts made are in doc/design_notes.rst.

Only a verdict of SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons, and `make check` prints that list.

## Running it

On a fresh machine with the PDK, ngspice 45 and signoff installed:

```
bash .ci/run                            # installs tcl and tcllib, then runs make check
make sim BENCH=loadstep CORNER=ss       # one testbench at one corner
```

`make check` is the test command. It runs the measurement tests (tclsh tests/run.tcl) and then `signoff run` on every configuration in signoff/. The benches are iq, vout, regulation, dropout, loopgain, loadstep, line, startup, psrr, dip, release and edges, and the corners are tt, ss and ff.

| Tool | Use |
|---|---|
| signoff | the sign-off command, which runs every testbench at every corner and holds each figure to the specification |
| ngspice 45 | simulation, with the PDK's OSDI models |
| IHP SG13G2 PDK (ihp-sg13g2 under PDK_ROOT) | device models |
| tclsh 8.6 with tcllib | measurement library and its tests |
| GNU make | targets |

.ci/run installs tcl, tcllib and make from Debian where they are missing. ngspice, the PDK and signoff belong to the machine image, and .ci/run stops with an error when one of them is missing. The targets layout, drc, lvs, pex, model and datasheet are not built yet, and stop with an error.

## Files

| Folder | Contents |
|---|---|
| spice/ | the cells |
| bench/ | ngspice testbenches, with their post scripts in bench/post/ |
| scripts/ | measure.tcl, the waveform measurement library, and results.tcl |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement library, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review and design notes |
