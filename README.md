# inure-rail

inure-rail is a capacitor-less low-dropout regulator for the always-on 1.2 V domain of a battery-powered SoC, in IHP SG13G2 with sg13_hv devices only. It takes a 1.5 to 3.3 V cell rail and a 1.0 V reference, and holds 1.2 V into loads of 10 uA to 5 mA with 100 pF on chip, drawing under 14 uA of ground current at no load.

A two-stage error amplifier drives the gate of a PMOS pass device. Stability comes from indirect Miller compensation (Cc and Rz from the output into the mirror's diode node) and an inner Miller capacitor Cm from the pass gate to the output. Four transistors inside the amplifier's own branches form the slew-rate boost: when the output drops, they pull the pass gate down hard, and they carry no standing current of their own.

The input pair is split by 590 kOhm of rppd between the halves of its tail, which lowers its transconductance to about 3 uA/V and carries no DC current, so the tail keeps its headroom at 1.5 V. Each tail half carries 2.5 uA. A 1.4 pF capacitor in series with 800 kOhm on n1 puts the pole of the Cc loop below the output pole at light load. Stage 2 sinks 0.33 uA, and the loop crosses over near 30 kHz. The boost sensor is a PMOS from n1 to a small diode with its gate on nd. n1 sits just below nd in steady state, so the sensor is off, and a drop at the output opens it through Cc and the pair. The diode is mirrored 40 times onto the pass gate and 0.75 times into the tail. The divider draws 3 uA, which also keeps the output pole above the crossover at no load.

ldo_bias sequences the start. Its output run stays low until the reference is up, VIN has risen above 1.3 V and VIN has stopped rising, and then a latch holds it through later supply edges until VIN falls below 1.1 V. While run is low, the pass gate is held at VIN and the boost is held off. When run rises, the pair sees the reference through a 1 MOhm and 4 pF soft start, and the charging current of the soft-start capacitor is mirrored into the pass-gate drive and into nd, so the loop follows the rising output without slewing.

```
 VIN ────┬──────────────────────┬─────────────────────┐
         │                      │                     │
   ┌─────┴─────┐  ibias   ┌─────┴────────────────┐ pg ┌┴─────────┐
   │ ldo_bias  ├─────────►│ ldo_core             ├───►│ ldo_pass │
   │ beta mult.│   run    │  ldo_ea    (2 stage) │    │ PMOS     │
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
| ldo | vin vref vout vss | the regulator, ldo_loop with vfb on inn and drive on pg |
| ldo_loop | vin vref vout vss vfb inn drive pg | all blocks, with the loop open between vfb and inn and between drive and pg |
| ldo_bias | vin vref vss ibias run | beta-multiplier reference on rppd, its start-up device, the slope detector, the supply-level comparator and the run latch |
| ldo_core | vin vss ibias inp inn vout drive pg run | ldo_ea, ldo_boost, ldo_comp, the pass-gate hold-off and the soft start (the drawn core) |
| ldo_pass | vin pg vout | PMOS pass device with estimated wire loads |
| ldo_div | vout vfb vss | rhigh divider, vfb = 5/6 vout |

drive holds the drains of stage 2, the boost, the hold-off and the soft-start feedforward. pg holds Cm and the pass gate. VREF must be present before the regulator is loaded, because with VREF at 0 V run is set and the output rests at up to 0.58 V at 10 uA.

The rows still open are listed in signoff/pending with their reasons: the output on supply edges, on a load release from 5 mA and on the return from a dip to 1.25 V, and the model's agreement, whose model is not built yet. The causes and the attempts made are in doc/design_notes.rst.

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
