<!-- written by scripts/datasheet.tcl from build/signoff/ldo, build/signoff/ldo_core, build/records, doc/plots/plots.txt, doc/datasheet.in, signoff/ldo.toml, signoff/ldo_core.toml, signoff/pending; do not edit by hand, run make datasheet -->
# inure-rail

inure-rail is a capacitor-less low-dropout regulator for the always-on 1.2 V domain of a battery-powered SoC, in IHP SG13G2 with sg13_hv devices only. It takes a 1.5 to 3.3 V cell rail and a 1.0 V reference, and holds its output at 1.2 V into loads of 10 uA to 5 mA with 100 pF on chip. It has no enable, trim or other logic input. It starts by itself once the reference is present and the supply has risen, and it draws under 14 uA of ground current at no load at the typical corner.

## Pins

| Pin | Direction | Range | Requirements |
|---|---|---|---|
| vin | supply input | 1.5 to 3.3 V | The cell rail. Regulation starts once vin has risen above 1.45 V and stopped rising, and stops when vin falls below 1.3 V. |
| vref | input | 1.0 V | The reference, from a source of about 10 kOhm (the testbenches use 10 kOhm of rppd). It must be present before the regulator is loaded, because with vref at 0 V run is set and the output rests at up to 0.58 V at 10 uA. |
| vout | output | 1.2 V, 10 uA to 5 mA | 100 pF to vss on chip. Every testbench places a 100 pF MIM capacitor here, and the loop is judged with it. |
| vss | ground | 0 V | Common to vin, vref and the load. |

## Specification

The whole run is `signoff run signoff/ldo.toml` on commit 562a966, finished 2026-12-24 16:18 UTC, verdict OPEN. The drawn core has its own configuration, `signoff run signoff/ldo_core.toml`, run in the same check and finished 2026-12-24 16:25 UTC, verdict PASS. Every figure below comes from one of these two runs, or from `make records` where a section says so. Only a verdict of SIGNOFF PASS is signed off.

The source column says which netlist made each figure. ldo_core is extracted from its layout in every row, and ldo_bias, ldo_pass and ldo_div are schematics with estimated wire loads. signoff's own status text reads "on the schematic" for every row of signoff/ldo.toml, because that configuration is of kind models. A row is open when signoff/pending lists it, and its status then gives the best figure of the reason. Stretch rows are goals beyond the specification's limits.

| Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| ground current at no load, from a transient after power-up (`ground_current`) | at most 14 uA | 10.057 uA | tt, 2.5 V, 27 °C | met | extracted core |
| output at 1 mA, mean and 3 sigma of mismatch, before trim (`output_accuracy`) | at least 1.164, at most 1.236 V | 1.1778 V | ss, 3.3 V, -40 °C, 3sigma of 30 samples | met | extracted core |
| VIN - VOUT at 5 mA where VOUT has fallen 1% below its light-load value (`dropout`) | at most 300 mV | 119.16 mV | ff, 125 °C | met | extracted core |
| worst loop phase margin over loads of 10 uA to 5 mA with 100 pF (`phase_margin`) | at least 45 deg | 46.053 deg | ss, 3.3 V, -40 °C | met | extracted core |
| output undershoot for a 50 uA to 3 mA load step with 1 us edges (`undershoot`) | at most 300 mV | 204.71 mV | ss, 1.5 V, 125 °C | met | extracted core |
| stretch goal for the same load step (`undershoot_stretch`) | at most 150 mV | 204.71 mV | ss, 1.5 V, 125 °C | stretch, missed | extracted core |
| output change over VIN of 1.5 to 3.3 V at 1 mA, largest minus smallest, per volt (`line_regulation`) | at most 5 mV/V | 0.37833 mV/V | ff, 125 °C | met | extracted core |
| highest output during and after a 10 us supply ramp from 0 to 2.5 V (`startup_overshoot`) | at most 1.32 V | 1.2291 V | ff, 2.5 V, -40 °C, 5 mA | met | extracted core |
| time from the start of the supply ramp until the output stays within 1% of its final value (`startup_settling`) | at most 50 us | 41.12 us | ss, 2.5 V, -40 °C, 5 mA | met | extracted core |
| supply rejection at 100 kHz and 1 mA, stretch goal (`psrr_stretch`) | at least 20 dB | 0.27216 dB | ss, 1.5 V, 125 °C | stretch, missed | extracted core |
| largest output error from 1.2 V at 10 uA, 1 mA and 5 mA after power-up, typical corner (`function_typical`) | at most 3 % | 0.061333 % | tt, 2.5 V, 27 °C | met | extracted core |
| largest output error from 1.2 V at 10 uA, 1 mA and 5 mA after power-up, every corner (`function`) | at most 3 % | 0.17683 % | ff, 3.3 V, 125 °C | met | extracted core |
| reference output current at the end of the start-up run (`reference_starts`) | at least 0.1 uA | 0.3641 uA | ss, 2.5 V, -40 °C, 10 uA | met | extracted core |
| current left in the reference's start-up device at the end of the start-up run (`startup_device_off`) | at most 10 nA | 0.011216 nA | ff, 2.5 V, 125 °C, 10 uA | met | extracted core |
| model undershoot against the transistor undershoot for the same load step and corner (`model_agreement`) | at most 20 % | 14.47 % | ff, 3.3 V, 125 °C | met | model against extracted core |
| peak-to-peak output over the last 5 us of each load (10 uA, 50 uA, 300 uA, 1 mA, 3 mA, 5 mA), so that an inner loop hidden behind the loop-gain break shows as ringing (`settled_ripple`) | at most 2 mV | 0.063221 mV | ff, 3.3 V, 125 °C | met | extracted core |
| highest output during and after a 10 us supply ramp from 0 V to 1.5 V or 3.3 V (`startup_ends_overshoot`) | at most 1.32 V | 1.2311 V | ff, 1.5 V, -40 °C, 5 mA | met | extracted core |
| time from the start of a supply ramp to 1.5 V or 3.3 V until the output stays within 1% of its final value (`startup_ends_settling`) | at most 50 us | 48.459 us | ss, 1.5 V, -40 °C, 5 mA | met | extracted core |
| peak-to-peak output from 150 us to 200 us after power-up at no load, where a limit cycle would show (`noload_ripple`) | at most 1 mV | 0.31497 mV | tt, 3.3 V, 125 °C | met | extracted core |
| highest output from the start of a 1 us supply fall to 0 V, 1.0 V or 1.25 V, held 10 us or 100 us, through the 10 us ramp back and after (`dip_overshoot`) | at most 1.32 V | 1.2309 V | ff, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us | met | extracted core |
| time from the supply being back at its level after the dip until the output stays within 1% of its final value (`dip_settling`) | at most 50 us | 37.691 us | ss, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us | met | extracted core |
| current left in the reference's start-up device at the end of the dip run (`dip_device_off`) | at most 10 nA | 0.01125 nA | ff, 3.3 V, 125 °C, dip to 0 V, 10 uA, held 10 us | met | extracted core |
| reference output current at the end of the dip run (`dip_reference`) | at least 0.1 uA | 0.35167 uA | ss, 1.5 V, -40 °C, dip to 0 V, 10 uA, held 10 us | met | extracted core |
| highest output after a load release with a 1 us edge, from 3 mA to 50 uA and from 5 mA to 10 uA (`release_overshoot`) | at most 1.32 V | 1.4971 V | ss, 1.5 V, 125 °C, from 5 mA | open: best 1.50 V at ss, 1.5 V, 125 C on the 5 mA to 10 uA release, with the extracted core | extracted core |
| lowest output after the peak that follows the same load release (`release_dip`) | at least 1.164 V | 0.99802 V | ss, 3.3 V, -40 °C, from 5 mA | open: best 0.998 V at ss, 3.3 V, -40 C after the 5 mA to 10 uA release, with the extracted core | extracted core |
| highest output from a 10 us supply rise from 1.5 V to 3.3 V on, through the 10 us fall back to 1.5 V and after (`supply_edge_high`) | at most 1.32 V | 1.9786 V | ss, 125 °C, 10 uA | open: best 1.98 V at ss, 10 uA, 125 C on the 1.5 to 3.3 V edge, with the extracted core | extracted core |
| lowest output over the same supply edges (`supply_edge_low`) | at least 1.08 V | 0.39364 V | ss, -40 °C, 10 uA | open: best 0.39 V at ss, 10 uA, -40 C on the 3.3 to 1.5 V edge, with the extracted core | extracted core |
| output undershoot for the 50 uA to 3 mA load step in each of 10 mismatch samples (`undershoot_mismatch`) | at most 300 mV | 200.76 mV | tt, 1.5 V, 125 °C, sample 5 | met | extracted core |
| highest output during and after a 10 us supply ramp to 2.5 V in each of 10 mismatch samples (`startup_mismatch_overshoot`) | at most 1.32 V | 1.2347 V | tt, 2.5 V, -40 °C, 5 mA, sample 4 | met | extracted core |
| start-up settling time to within 1% in each of 10 mismatch samples (`startup_mismatch_settling`) | at most 50 us | 40.47 us | tt, 2.5 V, 125 °C, 5 mA, sample 4 | met | extracted core |
| worst loop phase margin over loads of 10 uA to 5 mA with 100 pF, with ldo_core drawn and extracted (`core_phase_margin`) | at least 45 deg | 46.053 deg | ss, 3.3 V, -40 °C | met | extracted core |

signoff/pending also lists these open items, which are not rows of the specification:

- `cc_loop_bound`: (Cc/Cm) gm5 Rn is 1.52 at ff and 125 C (gm5 3.8 uS, Rn 800 kOhm, schematic) against 0.5. The smaller Rn that meets it slows the start-up past 50 us at ss. Three attempts in doc/design_notes.rst

## Circuit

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

A two-stage error amplifier drives the gate of a PMOS pass device. Stability comes from indirect Miller compensation, with Cc and Rz from the output into the mirror's diode node nd, and from an inner Miller capacitor Cm from the pass gate to the output. Four transistors inside the amplifier's own branches form the slew-rate boost. When the output drops, they pull the pass gate down hard, and they carry no standing current of their own.

The input pair is split by 590 kOhm of rppd between the halves of its tail, which lowers its transconductance to about 3 uA/V. The resistor carries no DC current, so the tail keeps its headroom at 1.5 V. Each tail half carries 2.5 uA. A 1.4 pF capacitor in series with 800 kOhm on n1 puts the pole of the Cc loop below the output pole at light load. Stage 2 sinks 0.33 uA, and the loop opened at the feedback input crosses over at 26 to 41.6 kHz. The divider draws 3 uA, which also keeps the output pole above the crossover at no load.

The boost sensor is a PMOS from n1 to a small diode, with its gate on nd. In steady state n1 sits just below nd and the sensor is off. A drop at the output opens it through Cc and the pair. The diode is mirrored 40 times onto the pass gate and 0.75 times into the tail.

ldo_bias sequences the start. Its output run stays low until the reference is up, vin has risen above 1.45 V and vin has stopped rising. A latch then holds run through later supply edges until vin falls below 1.3 V, which is above the supply at which the pass device drops out. While run is low, the pass gate is held at vin and the boost is held off. When run rises, the pair sees the reference through a soft start of 1 MOhm and 4 pF. The charging current of the soft-start capacitor is mirrored into the pass-gate drive and into nd, so the loop follows the rising output without slewing.

## Regulation and output accuracy

The regulation testbench powers the regulator up on a 10 us supply ramp and then holds loads of 10 uA, 50 uA, 300 uA, 1 mA, 3 mA and 5 mA in turn. The output error is the largest difference from 1.2 V of the output averaged over the last 5 us of the 10 uA, 1 mA and 5 mA holds. The settled ripple is the peak-to-peak output over the last 5 us of every hold, and the boost peak is the largest pull-down current of the boost on any load step, read through a replica of its output device.

![Output against load after power-up](plots/regulation.png)

*Output against load after power-up. Whole run, run folders build/signoff/ldo/spec/regulation (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Output error from 1.2 V (%) | Settled ripple (mV) | Boost peak (uA) |
|---|---|---|---|
| tt, 1.5 V, -40 °C | 0.0231 | 0.00894 | 2.72 |
| tt, 1.5 V, 27 °C | 0.0535 | 0.0127 | 3.95 |
| tt, 1.5 V, 125 °C | 0.145 | 0.0563 | 6.05 |
| tt, 2.5 V, 27 °C | 0.0613 | 0.0198 | 4.93 |
| tt, 3.3 V, -40 °C | 0.0373 | 0.0082 | 4.39 |
| tt, 3.3 V, 27 °C | 0.0783 | 0.0273 | 5.47 |
| tt, 3.3 V, 125 °C | 0.173 | 0.0692 | 7.54 |
| ss, 1.5 V, -40 °C | 0.0292 | 0.035 | 3.18 |
| ss, 1.5 V, 125 °C | 0.13 | 0.0567 | 6.62 |
| ss, 3.3 V, -40 °C | 0.021 | 0.00901 | 5.46 |
| ss, 3.3 V, 125 °C | 0.164 | 0.0742 | 8.71 |
| ff, 1.5 V, -40 °C | 0.0393 | 0.00826 | 2.39 |
| ff, 1.5 V, 125 °C | 0.152 | 0.0539 | 5.37 |
| ff, 3.3 V, -40 °C | 0.0576 | 0.0191 | 3.74 |
| ff, 3.3 V, 125 °C | 0.177 | 0.0632 | 6.65 |

Figures from the whole run, run folders in build/signoff/ldo/spec/regulation.

`function_typical` is met with 0.061333 % at tt, 2.5 V, 27 °C against the specification's limit of at most 3 %, and `function` is met with 0.17683 % at ff, 3.3 V, 125 °C against the specification's limit of at most 3 %.

The line testbench holds 1 mA and steps the supply from 1.5 V to 3.3 V in plateaus. Line regulation is the largest minus the smallest plateau output, divided by the supply span.

![Output against supply at 1 mA](plots/line.png)

*Output against supply at 1 mA. Whole run, run folders build/signoff/ldo/spec/line (tt_temp_-40, tt_temp_125, ss_temp_-40, ss_temp_125, ff_temp_-40, ff_temp_125).*

| Corner | Line regulation (mV/V) |
|---|---|
| tt, -40 °C | 0.095 |
| tt, 125 °C | 0.357 |
| ss, -40 °C | 0.29 |
| ss, 125 °C | 0.292 |
| ff, -40 °C | 0.0489 |
| ff, 125 °C | 0.378 |

Figures from the whole run, run folders in build/signoff/ldo/spec/line.

The output accuracy comes from the vout testbench, which runs 30 mismatch samples at 1 mA at every corner and both ends of supply and temperature. The figures are the mean minus and plus three standard deviations, before trim.

| Corner | Mean - 3 sigma (V) | Mean + 3 sigma (V) |
|---|---|---|
| tt, 1.5 V, -40 °C | 1.1785 | 1.2188 |
| tt, 1.5 V, 125 °C | 1.1809 | 1.2199 |
| tt, 3.3 V, -40 °C | 1.1781 | 1.2197 |
| tt, 3.3 V, 125 °C | 1.1808 | 1.2206 |
| ss, 1.5 V, -40 °C | 1.1781 | 1.2184 |
| ss, 1.5 V, 125 °C | 1.1807 | 1.2197 |
| ss, 3.3 V, -40 °C | 1.1778 | 1.2194 |
| ss, 3.3 V, 125 °C | 1.1807 | 1.2205 |
| ff, 1.5 V, -40 °C | 1.179 | 1.219 |
| ff, 1.5 V, 125 °C | 1.1811 | 1.2198 |
| ff, 3.3 V, -40 °C | 1.1786 | 1.2198 |
| ff, 3.3 V, 125 °C | 1.181 | 1.2205 |

Figures from the whole run, row `output_accuracy` (3sigma of 30 samples at each corner) of build/signoff/ldo/spec/values.csv.

`output_accuracy` is met with 1.1778 V at ss, 3.3 V, -40 °C, 3sigma of 30 samples against the specification's limit of at least 1.164, at most 1.236 V.

## Ground current

The iq testbench powers the regulator up at no load and averages the supply current from 180 to 200 us. The ground current includes the 3 uA of the divider. The ripple is the peak-to-peak output from 150 to 200 us, where a limit cycle would show.

| Corner | Ground current (uA) | Ripple, 150 to 200 us (mV) |
|---|---|---|
| tt, 1.5 V, -40 °C | 8.085 | 0.0378 |
| tt, 1.5 V, 125 °C | 12.58 | 0.254 |
| tt, 2.5 V, 27 °C | 10.06 | 0.0918 |
| tt, 3.3 V, -40 °C | 8.53 | 0.0367 |
| tt, 3.3 V, 125 °C | 13.09 | 0.315 |
| ss, 1.5 V, -40 °C | 6.981 | 0.167 |
| ss, 1.5 V, 125 °C | 10.88 | 0.215 |
| ss, 3.3 V, -40 °C | 7.367 | 0.0589 |
| ss, 3.3 V, 125 °C | 11.3 | 0.297 |
| ff, 1.5 V, -40 °C | 9.686 | 0.0402 |
| ff, 1.5 V, 125 °C | 15.17 | 0.264 |
| ff, 3.3 V, -40 °C | 10.21 | 0.0918 |
| ff, 3.3 V, 125 °C | 15.82 | 0.305 |

Figures from the whole run, run folders in build/signoff/ldo/spec/iq.

`ground_current` is met with 10.057 uA at tt, 2.5 V, 27 °C against the specification's limit of at most 14 uA. The ground current exceeds 14 uA at the ends of the range, with 15.17 uA at ff, 1.5 V, 125 °C and 15.82 uA at ff, 3.3 V, 125 °C. The specification states its limit at the typical corner only, so these runs are not judged. `noload_ripple` is met with 0.31497 mV at tt, 3.3 V, 125 °C against the specification's limit of at most 1 mV.

## Dropout

The dropout testbench first reads the output at 10 uA at the corner supply. It then loads the output with 5 mA and lets the supply fall at 0.05 mV/us, which reads within about 1 mV of a static sweep. The dropout is the supply minus the output where the output has fallen 1% below its light-load value. The supply-level latch clears run at 1.3 V, so the dropout read here is set by that level and not by the pass device.

![Output on a slow supply fall at 5 mA](plots/dropout.png)

*Output on a slow supply fall at 5 mA. Whole run, run folders build/signoff/ldo/spec/dropout (tt_temp_-40, tt_temp_125, ss_temp_-40, ss_temp_125, ff_temp_-40, ff_temp_125).*

| Corner | Output at 10 uA, corner supply (V) | Dropout at 5 mA (mV) |
|---|---|---|
| tt, -40 °C | 1.2003 | 113.6 |
| tt, 125 °C | 1.2023 | 116.1 |
| ss, -40 °C | 1.1993 | 114.1 |
| ss, 125 °C | 1.2019 | 115.1 |
| ff, -40 °C | 1.2008 | 113.7 |
| ff, 125 °C | 1.2026 | 119.2 |

Figures from the whole run, run folders in build/signoff/ldo/spec/dropout.

`dropout` is met with 119.16 mV at ff, 125 °C against the specification's limit of at most 300 mV.

## Stability

The loopgain testbench breaks the loop at two places by double injection, at the feedback input (vfb to inn) and at the pass gate (drive to pg). The feedback break leaves the Cc loop through nd closed, and the pass-gate break opens both loops, so the margin is judged at each. The loop is read at 10 uA, 50 uA, 300 uA, 1 mA and 5 mA, each with 100 pF on the output and the operating point from a 200 us transient after a supply step. The plots show 10 uA and 5 mA at every corner and both ends of supply and temperature.

![Loop gain at 10 uA, feedback break](plots/loopgain_10u_break1.png)

*Loop gain at 10 uA, feedback break. Whole run, run folders build/signoff/ldo/spec/loopgain (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

![Loop gain at 10 uA, pass-gate break](plots/loopgain_10u_break2.png)

*Loop gain at 10 uA, pass-gate break. Whole run, run folders build/signoff/ldo/spec/loopgain (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

![Loop gain at 5 mA, feedback break](plots/loopgain_5m_break1.png)

*Loop gain at 5 mA, feedback break. Whole run, run folders build/signoff/ldo/spec/loopgain (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

![Loop gain at 5 mA, pass-gate break](plots/loopgain_5m_break2.png)

*Loop gain at 5 mA, pass-gate break. Whole run, run folders build/signoff/ldo/spec/loopgain (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Break | PM at 10 uA (deg) | UGF at 10 uA (kHz) | PM at 5 mA (deg) | UGF at 5 mA (kHz) | Least PM, five loads (deg) | Least gain margin (dB) |
|---|---|---|---|---|---|---|---|
| tt, 1.5 V, -40 °C | vfb/inn | 84.3 | 33.2 | 84.1 | 32.6 | 84.1 at 5 mA | 26 at 10 uA |
| tt, 1.5 V, -40 °C | drive/pg | 53.7 | 300 | 83.8 | 333 | 53.7 at 10 uA | 9.42 at 10 uA |
| tt, 1.5 V, 125 °C | vfb/inn | 83.1 | 32.2 | 82.3 | 31.3 | 82.3 at 5 mA | 25.5 at 10 uA |
| tt, 1.5 V, 125 °C | drive/pg | 54.4 | 179 | 86.8 | 180 | 54.4 at 10 uA | 11.9 at 10 uA |
| tt, 3.3 V, -40 °C | vfb/inn | 84.7 | 33.4 | 85.1 | 33.1 | 84.7 at 10 uA | 25.1 at 10 uA |
| tt, 3.3 V, -40 °C | drive/pg | 51.3 | 320 | 79.9 | 391 | 51.3 at 10 uA | 8.76 at 10 uA |
| tt, 3.3 V, 125 °C | vfb/inn | 83.5 | 32.4 | 84.1 | 31.8 | 83.5 at 10 uA | 26 at 10 uA |
| tt, 3.3 V, 125 °C | drive/pg | 53.8 | 187 | 86.8 | 230 | 53.8 at 10 uA | 12.2 at 10 uA |
| ss, 1.5 V, -40 °C | vfb/inn | 84.6 | 27.4 | 84.4 | 27 | 84.4 at 5 mA | 24.4 at 10 uA |
| ss, 1.5 V, -40 °C | drive/pg | 48.7 | 286 | 80.2 | 321 | 48.7 at 10 uA | 8.31 at 10 uA |
| ss, 1.5 V, 125 °C | vfb/inn | 83.3 | 26.7 | 82.5 | 26 | 82.5 at 5 mA | 25.1 at 10 uA |
| ss, 1.5 V, 125 °C | drive/pg | 55.8 | 165 | 90.1 | 168 | 55.8 at 10 uA | 11.6 at 10 uA |
| ss, 3.3 V, -40 °C | vfb/inn | 85 | 27.6 | 85.3 | 27.3 | 85 at 10 uA | 23.5 at 10 uA |
| ss, 3.3 V, -40 °C | drive/pg | 46.1 | 305 | 75.7 | 374 | 46.1 at 10 uA | 8.55 at 10 uA |
| ss, 3.3 V, 125 °C | vfb/inn | 83.7 | 26.9 | 84.3 | 26.4 | 83.7 at 10 uA | 25.7 at 10 uA |
| ss, 3.3 V, 125 °C | drive/pg | 54.9 | 173 | 88.5 | 220 | 54.9 at 10 uA | 11.1 at 10 uA |
| ff, 1.5 V, -40 °C | vfb/inn | 83.9 | 41.2 | 83.7 | 40.5 | 83.7 at 5 mA | 27.4 at 10 uA |
| ff, 1.5 V, -40 °C | drive/pg | 58.5 | 306 | 86.4 | 330 | 58.5 at 10 uA | 10.5 at 10 uA |
| ff, 1.5 V, 125 °C | vfb/inn | 82.7 | 39.9 | 82 | 38.7 | 82 at 5 mA | 25.7 at 10 uA |
| ff, 1.5 V, 125 °C | drive/pg | 51.8 | 197 | 81.8 | 197 | 51.8 at 10 uA | 13.1 at 10 uA |
| ff, 3.3 V, -40 °C | vfb/inn | 84.3 | 41.6 | 84.7 | 41.1 | 84.3 at 10 uA | 26.6 at 10 uA |
| ff, 3.3 V, -40 °C | drive/pg | 56.8 | 327 | 84 | 390 | 56.8 at 10 uA | 10.8 at 10 uA |
| ff, 3.3 V, 125 °C | vfb/inn | 83.1 | 40.1 | 83.9 | 39.3 | 83.1 at 10 uA | 26.2 at 10 uA |
| ff, 3.3 V, 125 °C | drive/pg | 51.4 | 206 | 82.7 | 243 | 51.4 at 10 uA | 13.4 at 10 uA |

Figures from the whole run, run folders in build/signoff/ldo/spec/loopgain.

`phase_margin` is met with 46.053 deg at ss, 3.3 V, -40 °C against the specification's limit of at least 45 deg. On its own configuration, `core_phase_margin` is met with 46.053 deg at ss, 3.3 V, -40 °C against the specification's limit of at least 45 deg. `settled_ripple` is met with 0.063221 mV at ff, 3.3 V, 125 °C against the specification's limit of at most 2 mV, which would show an inner loop hidden behind the loop-gain break as ringing.

## Load steps

The loadstep testbench steps the load from 50 uA to 3 mA and back with 1 us edges, holding each load for about 30 us, at every corner and both ends of supply and temperature. Undershoot and overshoot are measured from the mean output over the 2 us before each edge.

![Load step from 50 uA to 3 mA and back](plots/loadstep.png)

*Load step from 50 uA to 3 mA and back. Whole run, run folders build/signoff/ldo/spec/loadstep (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Undershoot, 50 uA to 3 mA (mV) | Overshoot, 3 mA to 50 uA (mV) | Boost peak (uA) |
|---|---|---|---|
| tt, 1.5 V, -40 °C | 143.5 | 127.1 | 13.3 |
| tt, 1.5 V, 125 °C | 199.1 | 240.9 | 32.1 |
| tt, 3.3 V, -40 °C | 138.5 | 96.27 | 23.7 |
| tt, 3.3 V, 125 °C | 194.1 | 170.2 | 43.9 |
| ss, 1.5 V, -40 °C | 147.7 | 140.4 | 13.9 |
| ss, 1.5 V, 125 °C | 204.7 | 253.6 | 33.4 |
| ss, 3.3 V, -40 °C | 142.7 | 95.54 | 24.8 |
| ss, 3.3 V, 125 °C | 200.1 | 169.3 | 45.5 |
| ff, 1.5 V, -40 °C | 139.8 | 117.7 | 12.4 |
| ff, 1.5 V, 125 °C | 193.8 | 229.4 | 30.7 |
| ff, 3.3 V, -40 °C | 134.7 | 95.38 | 22.4 |
| ff, 3.3 V, 125 °C | 188.4 | 171.3 | 41.8 |

Figures from the whole run, run folders in build/signoff/ldo/spec/loadstep.

No row judges the overshoot of this testbench. Its release from 3 mA to 50 uA is judged by `release_overshoot` under Load release.

`undershoot` is met with 204.71 mV at ss, 1.5 V, 125 °C against the specification's limit of at most 300 mV. `undershoot_stretch` (stretch goal) is missed with 204.71 mV at ss, 1.5 V, 125 °C against the specification's limit of at most 150 mV. Over 10 mismatch samples, `undershoot_mismatch` is met with 200.76 mV at tt, 1.5 V, 125 °C, sample 5 against the specification's limit of at most 300 mV.

## Start-up

The startup testbench ramps the supply from 0 V in 10 us, to 2.5 V at every corner and to 1.5 V and 3.3 V at the supply ends, with a resistive load of 10 uA or 5 mA. Settling is the time from the start of the ramp until the output stays within 1% of its final value. The reference current and the current left in the reference's start-up device are read at 160 us.

![Start-up on a 10 us ramp to 2.5 V, 10 uA load](plots/startup_10u.png)

*Start-up on a 10 us ramp to 2.5 V, 10 uA load. Whole run, run folders build/signoff/ldo/spec/startup (tt_iload_10u_temp_-40_vdd_2.5, tt_iload_10u_temp_125_vdd_2.5, ss_iload_10u_temp_-40_vdd_2.5, ss_iload_10u_temp_125_vdd_2.5, ff_iload_10u_temp_-40_vdd_2.5, ff_iload_10u_temp_125_vdd_2.5).*

![Start-up on a 10 us ramp to 2.5 V, 5 mA load](plots/startup_5m.png)

*Start-up on a 10 us ramp to 2.5 V, 5 mA load. Whole run, run folders build/signoff/ldo/spec/startup (tt_iload_5m_temp_-40_vdd_2.5, tt_iload_5m_temp_125_vdd_2.5, ss_iload_5m_temp_-40_vdd_2.5, ss_iload_5m_temp_125_vdd_2.5, ff_iload_5m_temp_-40_vdd_2.5, ff_iload_5m_temp_125_vdd_2.5).*

| Corner | Highest output (V) | Settling to 1% (us) | Reference current (uA) | Start-up device (nA) |
|---|---|---|---|---|
| tt, 1.5 V, -40 °C, 10 uA | 1.214 | 34 | 0.393 | 3.3e-09 |
| tt, 1.5 V, -40 °C, 5 mA | 1.227 | 41.7 | 0.393 | 3.3e-09 |
| tt, 1.5 V, 125 °C, 10 uA | 1.209 | 25.4 | 0.623 | 0.0053 |
| tt, 1.5 V, 125 °C, 5 mA | 1.215 | 33.7 | 0.623 | 0.0053 |
| tt, 2.5 V, -40 °C, 10 uA | 1.2 | 24.4 | 0.407 | 3.3e-09 |
| tt, 2.5 V, -40 °C, 5 mA | 1.224 | 35.7 | 0.407 | 3.3e-09 |
| tt, 2.5 V, 125 °C, 10 uA | 1.21 | 24 | 0.635 | 0.0053 |
| tt, 2.5 V, 125 °C, 5 mA | 1.216 | 33.2 | 0.635 | 0.0053 |
| tt, 3.3 V, -40 °C, 10 uA | 1.201 | 23.6 | 0.417 | 3.3e-09 |
| tt, 3.3 V, -40 °C, 5 mA | 1.221 | 33.9 | 0.417 | 3.3e-09 |
| tt, 3.3 V, 125 °C, 10 uA | 1.213 | 23.3 | 0.646 | 0.0053 |
| tt, 3.3 V, 125 °C, 5 mA | 1.219 | 35.6 | 0.646 | 0.0053 |
| ss, 1.5 V, -40 °C, 10 uA | 1.212 | 38.4 | 0.352 | 8.8e-10 |
| ss, 1.5 V, -40 °C, 5 mA | 1.225 | 48.5 | 0.352 | 8.8e-10 |
| ss, 1.5 V, 125 °C, 10 uA | 1.204 | 30.8 | 0.56 | 0.0025 |
| ss, 1.5 V, 125 °C, 5 mA | 1.21 | 28.8 | 0.56 | 0.0025 |
| ss, 2.5 V, -40 °C, 10 uA | 1.202 | 27.8 | 0.364 | 8.8e-10 |
| ss, 2.5 V, -40 °C, 5 mA | 1.222 | 41.1 | 0.364 | 8.8e-10 |
| ss, 2.5 V, 125 °C, 10 uA | 1.205 | 29.3 | 0.571 | 0.0025 |
| ss, 2.5 V, 125 °C, 5 mA | 1.21 | 26.1 | 0.571 | 0.0025 |
| ss, 3.3 V, -40 °C, 10 uA | 1.2 | 27.4 | 0.373 | 8.8e-10 |
| ss, 3.3 V, -40 °C, 5 mA | 1.218 | 38.4 | 0.373 | 8.8e-10 |
| ss, 3.3 V, 125 °C, 10 uA | 1.207 | 29 | 0.58 | 0.0025 |
| ss, 3.3 V, 125 °C, 5 mA | 1.211 | 25.8 | 0.58 | 0.0025 |
| ff, 1.5 V, -40 °C, 10 uA | 1.219 | 30.4 | 0.444 | 1.3e-08 |
| ff, 1.5 V, -40 °C, 5 mA | 1.231 | 35.7 | 0.444 | 1.3e-08 |
| ff, 1.5 V, 125 °C, 10 uA | 1.214 | 30.4 | 0.701 | 0.011 |
| ff, 1.5 V, 125 °C, 5 mA | 1.222 | 32.8 | 0.701 | 0.011 |
| ff, 2.5 V, -40 °C, 10 uA | 1.211 | 20.3 | 0.46 | 1.3e-08 |
| ff, 2.5 V, -40 °C, 5 mA | 1.229 | 31.2 | 0.46 | 1.3e-08 |
| ff, 2.5 V, 125 °C, 10 uA | 1.216 | 31.6 | 0.715 | 0.011 |
| ff, 2.5 V, 125 °C, 5 mA | 1.225 | 32.9 | 0.715 | 0.011 |
| ff, 3.3 V, -40 °C, 10 uA | 1.205 | 21.6 | 0.472 | 1.3e-08 |
| ff, 3.3 V, -40 °C, 5 mA | 1.227 | 30.4 | 0.472 | 1.3e-08 |
| ff, 3.3 V, 125 °C, 10 uA | 1.22 | 33.5 | 0.727 | 0.011 |
| ff, 3.3 V, 125 °C, 5 mA | 1.228 | 34.3 | 0.727 | 0.011 |

Figures from the whole run, run folders in build/signoff/ldo/spec/startup.

- `startup_overshoot` is met with 1.2291 V at ff, 2.5 V, -40 °C, 5 mA against the specification's limit of at most 1.32 V.
- `startup_settling` is met with 41.12 us at ss, 2.5 V, -40 °C, 5 mA against the specification's limit of at most 50 us.
- `startup_ends_overshoot` is met with 1.2311 V at ff, 1.5 V, -40 °C, 5 mA against the specification's limit of at most 1.32 V.
- `startup_ends_settling` is met with 48.459 us at ss, 1.5 V, -40 °C, 5 mA against the specification's limit of at most 50 us.
- `reference_starts` is met with 0.3641 uA at ss, 2.5 V, -40 °C, 10 uA against the specification's limit of at least 0.1 uA.
- `startup_device_off` is met with 0.011216 nA at ff, 2.5 V, 125 °C, 10 uA against the specification's limit of at most 10 nA.
- Over 10 mismatch samples, `startup_mismatch_overshoot` is met with 1.2347 V at tt, 2.5 V, -40 °C, 5 mA, sample 4 against the specification's limit of at most 1.32 V.
- Over 10 mismatch samples, `startup_mismatch_settling` is met with 40.47 us at tt, 2.5 V, 125 °C, 5 mA, sample 4 against the specification's limit of at most 50 us.

## Supply dips and edges

The dip testbench lets the supply fall in 1 us to 0 V, 1.0 V or 1.25 V, holds it there for 10 us or 100 us and ramps it back in 10 us, at both supply and temperature ends and at 10 uA and 5 mA. The table gives the worst of each depth and hold time over those runs.

| Dip to | Held | Highest output (V) | Where | Settling after the return (us) | Where |
|---|---|---|---|---|---|
| 0 V | 10 us | 1.231 | ff, 1.5 V, -40 °C, 5 mA | 37.6 | ss, 1.5 V, -40 °C, 5 mA |
| 0 V | 100 us | 1.231 | ff, 1.5 V, -40 °C, 5 mA | 37.69 | ss, 1.5 V, -40 °C, 5 mA |
| 1 V | 10 us | 1.23 | ff, 1.5 V, -40 °C, 5 mA | 35.15 | ss, 1.5 V, -40 °C, 5 mA |
| 1 V | 100 us | 1.23 | ff, 1.5 V, -40 °C, 5 mA | 35.15 | ss, 1.5 V, -40 °C, 5 mA |
| 1.25 V | 10 us | 1.23 | ff, 1.5 V, -40 °C, 5 mA | 34.2 | ss, 1.5 V, -40 °C, 5 mA |
| 1.25 V | 100 us | 1.23 | ff, 1.5 V, -40 °C, 5 mA | 34.21 | ss, 1.5 V, -40 °C, 5 mA |

Figures from the whole run, rows `dip_overshoot` and `dip_settling` of build/signoff/ldo/spec/values.csv, run folders in build/signoff/ldo/spec/dip.

- `dip_overshoot` is met with 1.2309 V at ff, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us against the specification's limit of at most 1.32 V.
- `dip_settling` is met with 37.691 us at ss, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us against the specification's limit of at most 50 us.
- `dip_reference` is met with 0.35167 uA at ss, 1.5 V, -40 °C, dip to 0 V, 10 uA, held 10 us against the specification's limit of at least 0.1 uA.
- `dip_device_off` is met with 0.01125 nA at ff, 3.3 V, 125 °C, dip to 0 V, 10 uA, held 10 us against the specification's limit of at most 10 nA.

The edges testbench settles at 1.5 V, raises the supply to 3.3 V in 10 us at 150 us and lowers it back to 1.5 V in 10 us at 260 us, with a resistive load of 10 uA or 1 mA. It sets its own supply, so the corner supply does not apply.

| Corner | Highest output (V) | Lowest output (V) |
|---|---|---|
| tt, -40 °C, 10 uA | 1.863 | 0.5284 |
| tt, -40 °C, 1 mA | 1.858 | 0.734 |
| tt, 125 °C, 10 uA | 1.886 | 0.5921 |
| tt, 125 °C, 1 mA | 1.882 | 0.724 |
| ss, -40 °C, 10 uA | 1.961 | 0.3936 |
| ss, -40 °C, 1 mA | 1.953 | 0.6496 |
| ss, 125 °C, 10 uA | 1.979 | 0.5355 |
| ss, 125 °C, 1 mA | 1.976 | 0.7011 |
| ff, -40 °C, 10 uA | 1.759 | 0.6296 |
| ff, -40 °C, 1 mA | 1.758 | 0.7587 |
| ff, 125 °C, 10 uA | 1.787 | 0.65 |
| ff, 125 °C, 1 mA | 1.782 | 0.7483 |

Figures from the whole run, run folders in build/signoff/ldo/spec/edges.

- `supply_edge_high`, the highest output from a 10 us supply rise from 1.5 V to 3.3 V on, through the 10 us fall back to 1.5 V and after, is open with 1.9786 V at ss, 125 °C, 10 uA against the specification's limit of at most 1.32 V. Best 1.98 V at ss, 10 uA, 125 C on the 1.5 to 3.3 V edge, with the extracted core. Cm and Cc carry about 5 uA from nodes that follow VIN into the output, and stage 2 lifts the pass gate only as fast as M5 allows. Four attempts in doc/design_notes.rst.
- `supply_edge_low`, the lowest output over the same supply edges, is open with 0.39364 V at ss, -40 °C, 10 uA against the specification's limit of at least 1.08 V. Best 0.39 V at ss, 10 uA, -40 C on the 3.3 to 1.5 V edge, with the extracted core. Only M6 pulls the pass gate down, so Cm holds it above VIN and the pass device turns off, while the mirror passes the Cc current of the falling nd to n1 and keeps the boost off. The dropout testbench's first supply fall (2.5 V to 1.4 V in 20 us at 5 mA) shows the same dip, to about 0.96 V at tt, though no row reads it. Four attempts in doc/design_notes.rst.

## Load release

The release testbench holds 3 mA or 5 mA from 81 us and releases it with a 1 us edge at 250 us, to 50 uA after 3 mA and to 10 uA after 5 mA.

| Corner | Highest output (V) | Lowest output after the peak (V) |
|---|---|---|
| tt, 1.5 V, -40 °C, from 3 mA | 1.327 | 1.193 |
| tt, 1.5 V, -40 °C, from 5 mA | 1.403 | 1.136 |
| tt, 1.5 V, 125 °C, from 3 mA | 1.442 | 1.201 |
| tt, 1.5 V, 125 °C, from 5 mA | 1.495 | 1.201 |
| tt, 3.3 V, -40 °C, from 3 mA | 1.295 | 1.099 |
| tt, 3.3 V, -40 °C, from 5 mA | 1.36 | 1.001 |
| tt, 3.3 V, 125 °C, from 3 mA | 1.371 | 1.129 |
| tt, 3.3 V, 125 °C, from 5 mA | 1.449 | 1.039 |
| ss, 1.5 V, -40 °C, from 3 mA | 1.341 | 1.2 |
| ss, 1.5 V, -40 °C, from 5 mA | 1.425 | 1.159 |
| ss, 1.5 V, 125 °C, from 3 mA | 1.455 | 1.201 |
| ss, 1.5 V, 125 °C, from 5 mA | 1.497 | 1.201 |
| ss, 3.3 V, -40 °C, from 3 mA | 1.294 | 1.086 |
| ss, 3.3 V, -40 °C, from 5 mA | 1.369 | 0.998 |
| ss, 3.3 V, 125 °C, from 3 mA | 1.37 | 1.11 |
| ss, 3.3 V, 125 °C, from 5 mA | 1.449 | 1.04 |
| ff, 1.5 V, -40 °C, from 3 mA | 1.318 | 1.189 |
| ff, 1.5 V, -40 °C, from 5 mA | 1.388 | 1.119 |
| ff, 1.5 V, 125 °C, from 3 mA | 1.43 | 1.201 |
| ff, 1.5 V, 125 °C, from 5 mA | 1.493 | 1.201 |
| ff, 3.3 V, -40 °C, from 3 mA | 1.295 | 1.119 |
| ff, 3.3 V, -40 °C, from 5 mA | 1.349 | 1.003 |
| ff, 3.3 V, 125 °C, from 3 mA | 1.373 | 1.15 |
| ff, 3.3 V, 125 °C, from 5 mA | 1.45 | 1.046 |

Figures from the whole run, run folders in build/signoff/ldo/spec/release.

- `release_overshoot`, the highest output after a load release with a 1 us edge, from 3 mA to 50 uA and from 5 mA to 10 uA, is open with 1.4971 V at ss, 1.5 V, 125 °C, from 5 mA against the specification's limit of at most 1.32 V. Best 1.50 V at ss, 1.5 V, 125 C on the 5 mA to 10 uA release, with the extracted core. The pass gate is lifted only by the Cm coupling and by M5 once n1 falls. Four attempts in doc/design_notes.rst.
- `release_dip`, the lowest output after the peak that follows the same load release, is open with 0.99802 V at ss, 3.3 V, -40 °C, from 5 mA against the specification's limit of at least 1.164 V. Best 0.998 V at ss, 3.3 V, -40 C after the 5 mA to 10 uA release, with the extracted core. M5 drives the pass gate to VIN and the boost turns it back on only once the output has fallen. Four attempts in doc/design_notes.rst.

## Supply rejection, output impedance and noise

The psrr testbench applies a small signal on the supply at 1 mA and gives the rejection from 10 Hz to 100 MHz, with the operating point from a 200 us transient after a supply step.

![Supply rejection at 1 mA](plots/psrr.png)

*Supply rejection at 1 mA. Whole run, run folders build/signoff/ldo/spec/psrr (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Output (V) | Rejection at 1 kHz (dB) | Rejection at 100 kHz (dB) |
|---|---|---|---|
| tt, 1.5 V, -40 °C | 1.2002 | 31.63 | 0.444 |
| tt, 1.5 V, 125 °C | 1.2012 | 31.23 | 0.349 |
| tt, 3.3 V, -40 °C | 1.2004 | 31.7 | 0.493 |
| tt, 3.3 V, 125 °C | 1.2015 | 31.27 | 0.409 |
| ss, 1.5 V, -40 °C | 1.2 | 30.02 | 0.364 |
| ss, 1.5 V, 125 °C | 1.2011 | 29.67 | 0.272 |
| ss, 3.3 V, -40 °C | 1.2002 | 30.08 | 0.4 |
| ss, 3.3 V, 125 °C | 1.2014 | 29.7 | 0.32 |
| ff, 1.5 V, -40 °C | 1.2004 | 33.45 | 0.635 |
| ff, 1.5 V, 125 °C | 1.2013 | 33.01 | 0.532 |
| ff, 3.3 V, -40 °C | 1.2005 | 33.53 | 0.701 |
| ff, 3.3 V, 125 °C | 1.2015 | 33.06 | 0.607 |

From `make records`, build/records/transistors/spec/psrr (tt_temp_-40_vdd_1.5, tt_temp_125_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_125_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_125_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_3.3), written to build/records/psrr.csv at 2026-12-24 16:31 UTC.

`psrr_stretch` (stretch goal) is missed with 0.27216 dB at ss, 1.5 V, 125 °C against the specification's limit of at least 20 dB.

The zout testbench drives a small-signal current into the output at 10 uA, 1 mA and 5 mA. The table gives the impedance at 1 mA at the corner supply and temperature.

| Corner | At 1 kHz (Ohm) | At 100 kHz (Ohm) | Peak, 10 Hz to 100 MHz (Ohm) |
|---|---|---|---|
| tt, 2.5 V, 27 °C | 0.0676 | 41.2 | 122.2 |
| ss, 1.5 V, -40 °C | 0.076 | 34.7 | 116.4 |
| ff, 3.3 V, 125 °C | 0.0904 | 52 | 134.5 |

From `make records`, build/records/transistors/spec/zout (tt, ss, ff), written to build/records/zout.csv at 2026-12-24 16:31 UTC.

The output noise is a .noise analysis of the netlist with the extracted ldo_core, integrated from 10 Hz to 100 kHz at 1 mA. The 1.0 V source inside the reference fixture is ideal, so the reference source's own noise is not in these figures. The noise of its 10 kOhm source resistor is counted.

| Corner | Output (V) | 10 Hz to 100 kHz (uV rms) | At 1 kHz (nV/rtHz) |
|---|---|---|---|
| tt, 2.5 V, 27 °C | 1.2006 | 145.2 | 979.6 |
| ss, 1.5 V, -40 °C | 1.2 | 124.3 | 871.9 |
| ff, 3.3 V, 125 °C | 1.2015 | 171.1 | 1117 |

From `make records`, build/records/transistors/spec/noise (tt, ss, ff), written to build/records/noise.csv at 2026-12-24 16:31 UTC.

## Load-step train

The train testbench steps the load through every ordered pair of 10 uA, 50 uA, 300 uA, 1 mA, 3 mA and 5 mA, 30 transitions with 1 us edges and 40 us holds, at the corner supply and temperature. The transistors run at tt, and the behavioural model runs the same train at every corner. Undershoot and overshoot are measured from the mean output over the 2 us before each edge, and settling is the time from the edge until the output stays within 1% of its value at the end of the hold.

| From | To | Undershoot, transistors (mV) | Undershoot, model (mV) | Model error (%) | Overshoot, transistors (mV) | Overshoot, model (mV) | Settling, transistors (us) | Settling, model (us) |
|---|---|---|---|---|---|---|---|---|
| 10 uA | 50 uA | 50.39 | 51.4 | 2 | 11.58 | 12.94 | 3.5 | 8.75 |
| 50 uA | 10 uA | 14.91 | 8.225 | 44.8 | 27.92 | 24.35 | 2.94 | 1.51 |
| 10 uA | 300 uA | 111.8 | 97.07 | 13.2 | 1.875 | 9.233 | 2.74 | 3.78 |
| 300 uA | 10 uA | 97.84 | 85.47 | 12.6 | 63.41 | 60.2 | 5.64 | 5.42 |
| 10 uA | 1 mA | 151.5 | 134.5 | 11.2 | 8.919 | 9.975 | 4.25 | 4.35 |
| 1 mA | 10 uA | 157.7 | 175.7 | 11.4 | 101 | 113.8 | 9.91 | 10.7 |
| 10 uA | 3 mA | 202.9 | 181 | 10.8 | 2.815 | 9.967 | 4.43 | 5.12 |
| 3 mA | 10 uA | 177.4 | 175.9 | 0.846 | 151.4 | 178.9 | 11.1 | 11.1 |
| 10 uA | 5 mA | 232.2 | 207.2 | 10.8 | 2.444 | 9.567 | 4.95 | 5.57 |
| 5 mA | 50 uA | 130.7 | 157.1 | 20.2 | 150.2 | 136 | 8.37 | 9.75 |
| 50 uA | 300 uA | 81.4 | 68.78 | 15.5 | 8.744 | 10.87 | 2.76 | 3.35 |
| 300 uA | 50 uA | 6.363 | 3.206 | 49.6 | 37.49 | 35.13 | 1.33 | 1.31 |
| 50 uA | 1 mA | 115.3 | 97.34 | 15.6 | 9.425 | 10.75 | 3.8 | 3.98 |
| 1 mA | 50 uA | 36.03 | 37.15 | 3.11 | 72.8 | 69.31 | 3.43 | 3.65 |
| 50 uA | 3 mA | 161.7 | 138.3 | 14.5 | 3.343 | 10.26 | 4 | 4.76 |
| 3 mA | 50 uA | 101.6 | 110.1 | 8.37 | 120.4 | 111.7 | 6.59 | 8.05 |
| 50 uA | 5 mA | 189.4 | 162.4 | 14.3 | 3.324 | 9.653 | 4.56 | 5.22 |
| 5 mA | 300 uA | 15.84 | 11.88 | 25 | 101.1 | 91.25 | 1.67 | 1.17 |
| 300 uA | 1 mA | 83.04 | 70.39 | 15.2 | 9.349 | 10.75 | 2.93 | 3.32 |
| 1 mA | 300 uA | 3.084 | 3.366 | 9.14 | 33.16 | 30.83 | 1.23 | 1.21 |
| 300 uA | 3 mA | 120.4 | 95.19 | 20.9 | 5.451 | 10.98 | 3.44 | 4.22 |
| 3 mA | 300 uA | 5.787 | 5.115 | 11.6 | 74.02 | 68.48 | 1.22 | 1.19 |
| 300 uA | 5 mA | 144.4 | 115.1 | 20.3 | 4.116 | 10.01 | 3.98 | 4.69 |
| 5 mA | 1 mA | 4.92 | 5.627 | 14.4 | 62.09 | 57.83 | 1.22 | 1.21 |
| 1 mA | 3 mA | 94.5 | 75.88 | 19.7 | 6.726 | 12.07 | 2.94 | 7.9 |
| 3 mA | 1 mA | 3.815 | 4.22 | 10.6 | 39.96 | 37.58 | 1.23 | 1.22 |
| 1 mA | 5 mA | 115.1 | 88.87 | 22.8 | 5.9 | 10.73 | 3.45 | 4.16 |
| 5 mA | 3 mA | 2.941 | 3.228 | 9.76 | 26.51 | 25.16 | 1.19 | 1.19 |
| 3 mA | 5 mA | 73.56 | 71.99 | 2.13 | 15.35 | 10.64 | 10 | 3.28 |
| 5 mA | 10 uA | 172.5 | 170.4 | 1.22 | 181.3 | 205.5 | 11.2 | 11 |

From `make records`. The transistor train is the run build/records/train_tt/spec/train/tt at tt, 2.5 V, 27 C, written to build/records/train_tt_transistors.csv at 2026-12-24 16:31 UTC. The model train was run by scripts/model_train.tcl in build/records/model_train with the model cards of build/records/model, written to build/records/train_model.csv at 2026-12-24 16:31 UTC.

| Source | Worst undershoot (mV) | Worst overshoot (mV) | Longest settling (us) |
|---|---|---|---|
| transistors, tt | 232.2, 10 uA to 5 mA | 181.3, 5 mA to 10 uA | 11.2, 5 mA to 10 uA |
| model, tt, 2.5 V, 27 °C | 207.2, 10 uA to 5 mA | 205.5, 5 mA to 10 uA | 11.1, 3 mA to 10 uA |
| model, ss, 1.5 V, -40 °C | 188.5, 10 uA to 5 mA | 142.3, 5 mA to 10 uA | 24.9, 10 uA to 5 mA |
| model, ff, 3.3 V, 125 °C | 243, 10 uA to 5 mA | 241.4, 5 mA to 10 uA | 11.1, 5 mA to 10 uA |

The specification has no row for the train. Its transitions are read against the limits of the rows that judge single steps: an undershoot of at most 300 mV (`undershoot`), an overshoot of at most 120 mV, which keeps a 1.2 V output below the 1.32 V of `release_overshoot`, and a model undershoot within 20% of the transistors (`model_agreement`).

These transitions miss them:

| Source | Limit | Transitions | Which |
|---|---|---|---|
| transistors, tt | overshoot, at most 120 mV | 4 | 3 mA to 10 uA (151.4 mV), 5 mA to 50 uA (150.2 mV), 3 mA to 50 uA (120.4 mV), 5 mA to 10 uA (181.3 mV) |
| model, tt | overshoot, at most 120 mV | 3 | 3 mA to 10 uA (178.9 mV), 5 mA to 50 uA (136 mV), 5 mA to 10 uA (205.5 mV) |
| model, tt | model error, at most 20% | 7 | 50 uA to 10 uA (44.8%), 5 mA to 50 uA (20.2%), 300 uA to 50 uA (49.6%), 5 mA to 300 uA (25%), 300 uA to 3 mA (20.9%), 300 uA to 5 mA (20.3%), 1 mA to 5 mA (22.8%) |
| model, ss | overshoot, at most 120 mV | 1 | 5 mA to 10 uA (142.3 mV) |
| model, ff | overshoot, at most 120 mV | 6 | 1 mA to 10 uA (137.4 mV), 3 mA to 10 uA (203.6 mV), 5 mA to 50 uA (197.6 mV), 3 mA to 50 uA (162.8 mV), 5 mA to 300 uA (136.5 mV), 5 mA to 10 uA (241.4 mV) |

## Behavioural model

model/ldo.va is a Verilog-A model of the regulator with the pins of ldo, compiled by OpenVAF. It contains the divider, the input pair as a transconductor limited by a tanh, the mirror diode nd with its Cc and Rz branch to the output, the amplifier output n1 with its Rn and Cn shunt, stage 2 as a PMOS on n1 against a fixed sink, the boost (the sensor from n1 with its gate on nd into a diode that is mirrored onto the pass gate, with a soft current limit), the pass device and Cm, and the capacitances of the pass gate and the output. Each transistor is an interpolation from weak to strong inversion. The model has no ldo_bias, so it has no sequencing, soft start, hold-off or supply-level latch, and it holds only with the supply settled between 1.5 V and 3.3 V. It has no noise and no mismatch.

The model testbench fits the parameters at each corner from four block runs of the transistor netlist, with the extracted ldo_core, and writes them into a model card:

| Block run | What it simulates | Parameters |
|---|---|---|
| pass.sp | pass device and divider, DC | 5 |
| pass_ac.sp | pass device capacitances | 2 |
| core.sp | core at rest, AC admittances | 13 |
| force.sp | stage 2 and boost against a forced n1 | 13 |

| Parameter | Block run | tt, 2.5 V, 27 °C | ss, 1.5 V, -40 °C | ff, 3.3 V, 125 °C |
|---|---|---|---|---|
| `divider_ratio` | pass | 0.83333 | 0.83333 | 0.83333 |
| `divider_ohm` | pass | 3.9998e+05 | 5.816e+05 | 2.3851e+05 |
| `pass_vt_v` | pass | 0.5818 | 0.71 | 0.40378 |
| `pass_slope` | pass | 1.3399 | 1.3757 | 1.3511 |
| `pass_spec_a` | pass | 0.00020981 | 0.00014855 | 0.00030177 |
| `pg_f` | pass_ac | 2.668e-12 | 2.7392e-12 | 2.6713e-12 |
| `out_f` | pass_ac | 9.5551e-13 | 1.1654e-12 | 8.6713e-13 |
| `pair_gm_s` | core | 2.6074e-06 | 2.3966e-06 | 2.8236e-06 |
| `mirror_gm_s` | core | 4.2612e-05 | 4.3667e-05 | 3.8379e-05 |
| `mirror_vsg_v` | core | 0.76091 | 0.85264 | 0.63718 |
| `nd_f` | core | 1.0827e-12 | 1.0562e-12 | 1.1204e-12 |
| `amp_ohm` | core | 3.4501e+07 | 3.579e+07 | 2.0074e+07 |
| `amp_vsg_v` | core | 0.78398 | 0.91548 | 0.59359 |
| `amp_f` | core | 2.3793e-13 | 2.4072e-13 | 2.3722e-13 |
| `shunt_ohm` | core | 8.3257e+05 | 1.188e+06 | 5.2449e+05 |
| `shunt_f` | core | 1.4282e-12 | 1.5594e-12 | 1.2961e-12 |
| `cc_f` | core | 1.0011e-11 | 1.101e-11 | 9.0111e-12 |
| `rz_ohm` | core | 10462 | 11945 | 9068.9 |
| `cm_f` | core | 2.0515e-11 | 2.2498e-11 | 1.8535e-11 |
| `sense_f` | core | 1.7737e-13 | 1.7572e-13 | 1.7404e-13 |
| `pair_max_a` | force | 2.8671e-06 | 2.1011e-06 | 2.9202e-06 |
| `stage2_sink_a` | force | 3.3594e-07 | 2.3671e-07 | 4.9284e-07 |
| `stage2_vt_v` | force | 0.63311 | 0.75782 | 0.42449 |
| `stage2_slope` | force | 1.4101 | 1.4388 | 1.0201 |
| `stage2_spec_a` | force | 6.7331e-08 | 5.2864e-08 | 3.7163e-08 |
| `sensor_vt_v` | force | 0.64981 | 0.76951 | 0.48361 |
| `sensor_slope` | force | 0.72868 | 0.7711 | 0.72482 |
| `sensor_spec_a` | force | 2.8945e-07 | 2.5681e-07 | 3.6884e-07 |
| `boost_vt_v` | force | 0.59207 | 0.70182 | 0.44767 |
| `boost_slope` | force | 1.1295 | 1.1497 | 1.1604 |
| `boost_spec_a` | force | 2.0834e-05 | 1.5134e-05 | 2.9862e-05 |
| `boost_max_a` | force | 6.072e-05 | 2.2367e-05 | 0.00012801 |
| `boost_gain` | force | 14.88 | 7.6743 | 21.261 |

From the whole run, the parameter lines of command.log in build/signoff/ldo/spec/model (tt, ss, ff).

The same testbench then runs the 50 uA to 3 mA load step of the loadstep testbench on the model and on the transistors.

![Load step, Verilog-A model against transistors](plots/model_step.png)

*Load step, Verilog-A model against transistors. Whole run, run folders build/signoff/ldo/spec/model (tt, ss, ff).*

| Corner | Transistors (mV) | Model (mV) | Error (%) | Against 20% |
|---|---|---|---|---|
| tt, 2.5 V, 27 °C | 160.3 | 137.8 | 14.1 | met |
| ss, 1.5 V, -40 °C | 147.7 | 127 | 14 | met |
| ff, 3.3 V, 125 °C | 188.2 | 161 | 14.5 | met |

Figures from the whole run, run folders in build/signoff/ldo/spec/model.

`model_agreement` is met with 14.47 % at ff, 3.3 V, 125 °C against the specification's limit of at most 20 %.

## Drawn core

ldo_core is drawn by layout/ldo_core.tcl, which places the kit's generated devices in rows and wires them on one metal4 track per net. The input pair is common-centroid with a dummy at each end of both rows. The tail halves share one centre with the bias diode and the stage-2 sink in an interleaved array of 2 um by 30 um units, and the mirror, M5 and the boost sensor share the 4 um by 4 um unit. Cc, Cm, Cn and the soft-start capacitor are arrays of one 0.2 pF MIM unit, and the resistors have a dummy strip on each side. Substrate ties lie within 10 um of every N+ area, as scripts/kit_rules.py measures. layout/extblock.py adds the EXTBlock and nSD layers that Magic's GDS lacks over rppd and rhigh.

![ldo_core](ldo_core_layout.png)

The drawn core covers 95270 um², and its extracted wiring adds 2.47 pF. `signoff run signoff/ldo_core.toml` finished 2026-12-24 16:25 UTC with verdict PASS, and its layout checks gave these results.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| DRC | note | density rules run only on cells with density = true |
| DRC | note | antenna rules are not run |
| LVS | pass | 30 devices and 9 ports match |
| PEX | pass | 2473 fF and 0 resistors of wiring in build/signoff/ldo_core/netlists/ldo_core.spice |
| PEX | note | wire resistance is extracted only where parasitics = "rc" |

## Logic

The specification asks for no logic, so there is no logic testbench, flow or logic fault, and signoff reports its logic, Liberty and arc checks as not applicable. An output trim and a retention mode would bring the first logic and are later work.
