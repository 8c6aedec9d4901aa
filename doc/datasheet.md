<!-- written by scripts/datasheet.tcl from build/signoff/ldo, build/signoff/ldo_core, build/records, doc/plots/plots.txt, doc/datasheet.in, signoff/ldo.toml, signoff/ldo_core.toml, signoff/pending; do not edit by hand, run make datasheet -->
# inure-rail

inure-rail is a capacitor-less low-dropout regulator for the always-on 1.2 V domain of a battery-powered SoC, in IHP SG13G2 with sg13_hv devices only. It takes a 1.5 to 3.3 V cell rail and a 1.0 V reference, and holds its output at 1.2 V into loads of 10 uA to 5 mA with 100 pF on chip. It has no enable, trim or other logic input. It starts by itself once the reference is present and the supply has risen, and it draws under 14 uA of ground current at no load at the typical corner.

## Pins

| Pin | Direction | Range | Requirements |
|---|---|---|---|
| vin | supply input | 1.5 to 3.3 V | The cell rail. Regulation starts once vin is above 1.45 V and rises slower than the slope detector's threshold, and stops when vin falls below 1.3 V. On a ramp slower than that threshold regulation starts while vin still rises, and the output can exceed 1.32 V until the ramp ends (see `supply_edge_high`). |
| vref | input | 1.0 V | The reference, from a source of about 10 kOhm (the testbenches use 10 kOhm of rppd). It must be present before the regulator is loaded, because with vref at 0 V run is set and the output rests at up to 0.58 V at 10 uA. |
| vout | output | 1.2 V, 10 uA to 5 mA | 100 pF to vss on chip. Every testbench places a 100 pF MIM capacitor here, and the loop is judged with it. At no load the output can fall into a limit cycle (see Ground current). |
| vss | ground | 0 V | Common to vin, vref and the load. |

## Specification

The whole run is `signoff run signoff/ldo.toml` on commit 35e4a9d with uncommitted changes, finished 2026-12-25 02:22 UTC, verdict OPEN. The drawn core has its own configuration, `signoff run signoff/ldo_core.toml`, run in the same check and finished 2026-12-25 02:31 UTC, verdict PASS. Every figure below comes from one of these two runs, or from `make records` where a section says so. Only a verdict of SIGNOFF PASS is signed off.

The status says whether the worst figure meets the specification's limit, and stretch rows are goals beyond those limits. A row is open when signoff/pending lists it, and its status then gives the best figure of the reason. The source says which netlist made each figure. Every row of signoff/ldo.toml runs with ldo_core extracted from its layout and with the schematics of ldo_bias, ldo_pass and ldo_div, which carry estimated wire loads, so signoff's own status text for these rows reads "on the schematic". The model row holds the Verilog-A model against that netlist. core_phase_margin comes from signoff/ldo_core.toml, which checks the drawn core by DRC, LVS and extraction, and its testbench takes the other three cells from their schematics as well.

| Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| ground current at no load, from a transient after power-up (`ground_current`) | at most 14 uA | 10.061 uA | tt, 2.5 V, 27 °C | met | extracted core with schematic bias, pass and divider |
| output at 1 mA, mean and 3 sigma of mismatch, before trim (`output_accuracy`) | at least 1.164, at most 1.236 V | 1.2254 V | tt, 3.3 V, 125 °C, 3sigma of 30 samples | met | extracted core with schematic bias, pass and divider |
| VIN - VOUT at 5 mA where VOUT has fallen 1% below its light-load value (`dropout`) | at most 300 mV | 118.86 mV | ff, 125 °C | met | extracted core with schematic bias, pass and divider |
| worst loop phase margin over loads of 10 uA to 5 mA with 100 pF (`phase_margin`) | at least 45 deg | 50.431 deg | ss, 3.3 V, -40 °C | met | extracted core with schematic bias, pass and divider |
| output undershoot for a 50 uA to 3 mA load step with 1 us edges (`undershoot`) | at most 300 mV | 200.38 mV | ss, 1.5 V, 125 °C | met | extracted core with schematic bias, pass and divider |
| stretch goal for the same load step (`undershoot_stretch`) | at most 150 mV | 200.38 mV | ss, 1.5 V, 125 °C | stretch, missed | extracted core with schematic bias, pass and divider |
| output change over VIN of 1.5 to 3.3 V at 1 mA, largest minus smallest, per volt (`line_regulation`) | at most 5 mV/V | 0.37889 mV/V | ff, 125 °C | met | extracted core with schematic bias, pass and divider |
| highest output during and after a 10 us supply ramp from 0 to 2.5 V (`startup_overshoot`) | at most 1.32 V | 1.2233 V | ff, 2.5 V, -40 °C, 5 mA | met | extracted core with schematic bias, pass and divider |
| time from the start of the supply ramp until the output stays within 1% of its final value (`startup_settling`) | at most 50 us | 39.959 us | ss, 2.5 V, -40 °C, 5 mA | met | extracted core with schematic bias, pass and divider |
| supply rejection at 100 kHz and 1 mA, stretch goal (`psrr_stretch`) | at least 20 dB | 0.12665 dB | ss, 1.5 V, 125 °C | stretch, missed | extracted core with schematic bias, pass and divider |
| largest output error from 1.2 V at 10 uA, 1 mA and 5 mA after power-up, typical corner (`function_typical`) | at most 3 % | 0.064 % | tt, 2.5 V, 27 °C | met | extracted core with schematic bias, pass and divider |
| largest output error from 1.2 V at 10 uA, 1 mA and 5 mA after power-up, every corner (`function`) | at most 3 % | 0.18142 % | ff, 3.3 V, 125 °C | met | extracted core with schematic bias, pass and divider |
| reference output current at the end of the start-up run (`reference_starts`) | at least 0.1 uA | 0.3641 uA | ss, 2.5 V, -40 °C, 10 uA | met | extracted core with schematic bias, pass and divider |
| current left in the reference's start-up device at the end of the start-up run (`startup_device_off`) | at most 10 nA | 0.011216 nA | ff, 2.5 V, 125 °C, 10 uA | met | extracted core with schematic bias, pass and divider |
| model undershoot against the transistor undershoot for the same load step and corner (`model_agreement`) | at most 20 % | 13.26 % | ff, 3.3 V, 125 °C | met | model against extracted core with schematic bias, pass and divider |
| failures counted by the self-checking testbench of the trim logic around the model (`logic_testbench`) | at most 0  | no figure | not run | open: not built yet: the trim logic (rtl/ldo_trim | extracted core with schematic bias, pass and divider |
| outputs of the trim logic that are unknown (x or z) after reset, in Icarus (`logic_reset`) | at most 0  | no figure | not run | open: not built yet: the reset test of the trim logic in Icarus | extracted core with schematic bias, pass and divider |
| worst setup slack of the routed trim logic over the slow and fast corners, 5% derate (`logic_setup_slack`) | at least 0 ns | no figure | not run | open: not built yet: the trim logic through the kit's OpenROAD flow at the slow and fast corners | extracted core with schematic bias, pass and divider |
| worst hold slack of the routed trim logic over the slow and fast corners, 5% derate (`logic_hold_slack`) | at least 0 ns | no figure | not run | open: not built yet: the trim logic through the kit's OpenROAD flow at the slow and fast corners | extracted core with schematic bias, pass and divider |
| violations left in the trim logic after detailed routing (`logic_route_violations`) | at most 0  | no figure | not run | open: not built yet: the routed trim logic | extracted core with schematic bias, pass and divider |
| peak-to-peak output over the last 5 us of each load (10 uA, 50 uA, 300 uA, 1 mA, 3 mA, 5 mA), so that an inner loop hidden behind the loop-gain break shows as ringing (`settled_ripple`) | at most 2 mV | 0.064585 mV | ff, 3.3 V, 125 °C | met | extracted core with schematic bias, pass and divider |
| smallest phase margin of the cc loop over its unity-gain crossings, opened at the cc plate with the main loop closed, 10 uA to 5 mA (`cc_loop_margin`) | at least 45 deg | 53.676 deg | ss, 3.3 V, -40 °C | met | extracted core with schematic bias, pass and divider |
| highest output during and after a 10 us supply ramp from 0 V to 1.5 V or 3.3 V (`startup_ends_overshoot`) | at most 1.32 V | 1.2279 V | ff, 1.5 V, -40 °C, 5 mA | met | extracted core with schematic bias, pass and divider |
| time from the start of a supply ramp to 1.5 V or 3.3 V until the output stays within 1% of its final value (`startup_ends_settling`) | at most 50 us | 48.258 us | ss, 1.5 V, -40 °C, 5 mA | met | extracted core with schematic bias, pass and divider |
| peak-to-peak output from 150 us to 200 us after power-up at no load, where a limit cycle would show (`noload_ripple`) | at most 1 mV | 0.32572 mV | tt, 3.3 V, 125 °C | met | extracted core with schematic bias, pass and divider |
| highest output from the start of a 1 us supply fall to 0 V, 1.0 V or 1.25 V, held 10 us or 100 us, through the 10 us ramp back and after (`dip_overshoot`) | at most 1.32 V | 1.2274 V | ff, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us | met | extracted core with schematic bias, pass and divider |
| time from the supply being back at its level after the dip until the output stays within 1% of its final value (`dip_settling`) | at most 50 us | 37.318 us | ss, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us | met | extracted core with schematic bias, pass and divider |
| current left in the reference's start-up device at the end of the dip run (`dip_device_off`) | at most 10 nA | 0.01125 nA | ff, 3.3 V, 125 °C, dip to 0 V, 10 uA, held 10 us | met | extracted core with schematic bias, pass and divider |
| reference output current at the end of the dip run (`dip_reference`) | at least 0.1 uA | 0.35167 uA | ss, 1.5 V, -40 °C, dip to 0 V, 10 uA, held 10 us | met | extracted core with schematic bias, pass and divider |
| highest output after a load release with a 1 us edge, from 3 mA to 50 uA and from 5 mA to 10 uA (`release_overshoot`) | at most 1.32 V | 1.4975 V | ss, 1.5 V, 125 °C, from 5 mA | open: best 1.498 V (ss, 125 C, 1.5 V, 5 mA) on the 5 mA to 10 uA release, with the extracted core | extracted core with schematic bias, pass and divider |
| lowest output after the peak that follows the same load release (`release_dip`) | at least 1.164 V | 0.99424 V | ss, 3.3 V, -40 °C, from 5 mA | open: best 0.994 V (ss, -40 C, 3.3 V, 5 mA) after the 5 mA to 10 uA release, with the extracted core | extracted core with schematic bias, pass and divider |
| highest output from a 10 us supply rise from 1.5 V to 3.3 V on, through the 10 us fall back to 1.5 V and after (`supply_edge_high`) | at most 1.32 V | 1.9869 V | ss, -40 °C, 10 uA | open: best 1.987 V (ss, -40 C, 10 uA) on the 1.5 to 3.3 V edge, with the extracted core | extracted core with schematic bias, pass and divider |
| lowest output over the same supply edges (`supply_edge_low`) | at least 1.08 V | 0.34032 V | ss, -40 °C, 10 uA | open: best 0.340 V (ss, -40 C, 10 uA) on the 3.3 to 1.5 V edge, with the extracted core | extracted core with schematic bias, pass and divider |
| output undershoot for the 50 uA to 3 mA load step in each of 10 mismatch samples (`undershoot_mismatch`) | at most 300 mV | 196.36 mV | tt, 1.5 V, 125 °C, sample 10 | met | extracted core with schematic bias, pass and divider |
| highest output during and after a 10 us supply ramp to 2.5 V in each of 10 mismatch samples (`startup_mismatch_overshoot`) | at most 1.32 V | 1.2384 V | tt, 2.5 V, -40 °C, 5 mA, sample 3 | met | extracted core with schematic bias, pass and divider |
| start-up settling time to within 1% in each of 10 mismatch samples (`startup_mismatch_settling`) | at most 50 us | 41.141 us | tt, 2.5 V, 125 °C, 5 mA, sample 3 | met | extracted core with schematic bias, pass and divider |
| worst loop phase margin over loads of 10 uA to 5 mA with 100 pF, with ldo_core drawn and extracted (`core_phase_margin`) | at least 45 deg | 50.431 deg | ss, 3.3 V, -40 °C | met | extracted core |

signoff/pending also lists these open items, which are not rows of the specification:

- `heavy_step_window`: not met and held by no row yet: a step from 10 uA to 5 mA with a 1 us edge dips to 1.041 V at ss (1.5 V, -40 C) against the 1.08 V of the plan's window, then overshoots to 1.234 V (train testbench at ss on the extracted core, and the model train in make records). The pass gate falls at the rate of M6 while the boost does not fire (doc/design_notes.rst, Heavy step at ss)
- `ldo_detect`: not built: no detector or supply-slope copy of the attempts met the load-release and supply-edge rows without failing start-up settling, so spice/ldo_detect.spice and its detector loop run do not exist (doc/design_notes.rst, Revision 3 attempts)
- `undershoot_stretch`: stretch goal of 150 mV not met: best 200.4 mV (ss, 125 C, 1.5 V). The boost fires only once n1 is within 60 to 75 mV of VIN, after the undershoot minimum, and a fall detector into sense left it unchanged (doc/design_notes.rst, Revision 3 attempts)
- `psrr_stretch`: stretch goal of 20 dB at 100 kHz not met: best 0.127 dB (ss, 125 C, 1.5 V). The loop has no gain left at 100 kHz, and with a gate that tracked VIN the pass device's output conductance against 100 pF would still leave about 5 dB. A capacitor from VIN to the pass gate at 10 and 30 pF left it below 0.5 dB (doc/design_notes.rst, Supply rejection); a longer pass device would quadruple the gate area on Cm
- `ready_reset`: not built: ready, the trim logic's reset, must be latched once the output is up or fall only below about 0.85 V with hysteresis, so that a legal 300 mV undershoot does not reset the trim (doc/design_review.rst, V3)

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

A two-stage error amplifier drives the gate of a PMOS pass device. Stability comes from indirect Miller compensation, with Cc and Rz from the output into the mirror's diode node nd (Cc's plate is the port cc of ldo_core, joined to vout in ldo), and from an inner Miller capacitor Cm from the pass gate to the output. Four transistors inside the amplifier's own branches form the slew-rate boost. When the output drops, they pull the pass gate down hard, and they carry no standing current of their own.

The input pair is split by 590 kOhm of rppd between the halves of its tail, which lowers its transconductance to about 3 uA/V. The resistor carries no DC current, so the tail keeps its headroom at 1.5 V. Each tail half carries 2.5 uA. A 1.4 pF capacitor in series with 800 kOhm on n1 puts the pole of the Cc loop below the output pole at light load. Stage 2 sinks 0.33 uA, and the loop opened at the feedback input crosses over at 25.6 to 41.2 kHz. The divider draws 3 uA.

The boost sensor is a PMOS from n1 to a small diode, with its gate on nd. In steady state n1 sits just below nd and the sensor is off. A drop at the output opens it through Cc and the pair. The diode is mirrored 40 times onto the pass gate and 0.75 times into the tail.

ldo_bias sequences the start. Its output run stays low until the reference is up, vin has risen above 1.45 V and vin rises slower than the slope detector's threshold. A latch then holds run through later supply edges until vin falls below 1.3 V, which is above the supply at which the pass device drops out. While run is low, the pass gate is held at vin and the boost is held off. When run rises, the pair sees the reference through a soft start of 1 MOhm and 4 pF. The charging current of the soft-start capacitor is mirrored into the pass-gate drive and into nd, so the loop follows the rising output without slewing.

## Regulation and output accuracy

The regulation testbench powers the regulator up on a 10 us supply ramp and then holds loads of 10 uA, 50 uA, 300 uA, 1 mA, 3 mA and 5 mA in turn. The output error is the largest difference from 1.2 V of the output averaged over the last 5 us of the 10 uA, 1 mA and 5 mA holds. The settled ripple is the peak-to-peak output over the last 5 us of every hold, and the boost peak is the largest pull-down current of the boost on any load step, read through a replica of its output device.

![Output against load after power-up](plots/regulation.png)

*Output against load after power-up. Whole run, run folders build/signoff/ldo/spec/regulation (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Output error from 1.2 V (%) | Settled ripple (mV) | Boost peak (uA) |
|---|---|---|---|
| tt, 1.5 V, -40 °C | 0.0238 | 0.00822 | 2.91 |
| tt, 1.5 V, 27 °C | 0.0564 | 0.0138 | 4.21 |
| tt, 1.5 V, 125 °C | 0.15 | 0.0583 | 6.35 |
| tt, 2.5 V, 27 °C | 0.064 | 0.0208 | 5.17 |
| tt, 3.3 V, -40 °C | 0.0396 | 0.00853 | 4.68 |
| tt, 3.3 V, 27 °C | 0.0814 | 0.0289 | 5.94 |
| tt, 3.3 V, 125 °C | 0.179 | 0.0719 | 8 |
| ss, 1.5 V, -40 °C | 0.0268 | 0.0352 | 3.36 |
| ss, 1.5 V, 125 °C | 0.136 | 0.0584 | 7.07 |
| ss, 3.3 V, -40 °C | 0.0218 | 0.00839 | 5.75 |
| ss, 3.3 V, 125 °C | 0.169 | 0.0729 | 9.13 |
| ff, 1.5 V, -40 °C | 0.0412 | 0.00896 | 2.47 |
| ff, 1.5 V, 125 °C | 0.157 | 0.0555 | 5.72 |
| ff, 3.3 V, -40 °C | 0.0597 | 0.0201 | 3.9 |
| ff, 3.3 V, 125 °C | 0.181 | 0.0646 | 7.12 |

Figures from the whole run, run folders in build/signoff/ldo/spec/regulation.

`function_typical` is met with 0.064 % at tt, 2.5 V, 27 °C against the specification's limit of at most 3 %, and `function` is met with 0.18142 % at ff, 3.3 V, 125 °C against the specification's limit of at most 3 %.

The line testbench holds 1 mA and steps the supply from 1.5 V to 3.3 V in plateaus. Line regulation is the largest minus the smallest plateau output, divided by the supply span.

![Output against supply at 1 mA](plots/line.png)

*Output against supply at 1 mA. Whole run, run folders build/signoff/ldo/spec/line (tt_temp_-40, tt_temp_125, ss_temp_-40, ss_temp_125, ff_temp_-40, ff_temp_125).*

| Corner | Line regulation (mV/V) |
|---|---|
| tt, -40 °C | 0.0894 |
| tt, 125 °C | 0.361 |
| ss, -40 °C | 0.276 |
| ss, 125 °C | 0.301 |
| ff, -40 °C | 0.0478 |
| ff, 125 °C | 0.379 |

Figures from the whole run, run folders in build/signoff/ldo/spec/line.

The output accuracy comes from the vout testbench, which runs 30 mismatch samples at 1 mA at every corner and both ends of supply and temperature. The figures are the mean minus and plus three standard deviations, before trim.

| Corner | Mean - 3 sigma (V) | Mean + 3 sigma (V) |
|---|---|---|
| tt, 1.5 V, -40 °C | 1.1779 | 1.2237 |
| tt, 1.5 V, 125 °C | 1.1803 | 1.2247 |
| tt, 3.3 V, -40 °C | 1.1776 | 1.2246 |
| tt, 3.3 V, 125 °C | 1.1803 | 1.2254 |
| ss, 1.5 V, -40 °C | 1.1775 | 1.2232 |
| ss, 1.5 V, 125 °C | 1.1802 | 1.2244 |
| ss, 3.3 V, -40 °C | 1.1772 | 1.2242 |
| ss, 3.3 V, 125 °C | 1.1802 | 1.2251 |
| ff, 1.5 V, -40 °C | 1.1784 | 1.2239 |
| ff, 1.5 V, 125 °C | 1.1806 | 1.2246 |
| ff, 3.3 V, -40 °C | 1.1781 | 1.2247 |
| ff, 3.3 V, 125 °C | 1.1805 | 1.2253 |

Figures from the whole run, row `output_accuracy` (3sigma of 30 samples at each corner) of build/signoff/ldo/spec/values.csv.

`output_accuracy` is met with 1.2254 V at tt, 3.3 V, 125 °C, 3sigma of 30 samples against the specification's limit of at least 1.164, at most 1.236 V.

## Ground current

The iq testbench powers the regulator up at no load and averages the supply current from 180 to 200 us. The ground current includes the 3 uA of the divider. The ripple is the peak-to-peak output from 150 to 200 us, where a limit cycle would show.

| Corner | Ground current (uA) | Ripple, 150 to 200 us (mV) |
|---|---|---|
| tt, 1.5 V, -40 °C | 8.088 | 0.0322 |
| tt, 1.5 V, 125 °C | 12.59 | 0.267 |
| tt, 2.5 V, 27 °C | 10.06 | 0.0986 |
| tt, 3.3 V, -40 °C | 8.533 | 0.0425 |
| tt, 3.3 V, 125 °C | 13.09 | 0.326 |
| ss, 1.5 V, -40 °C | 6.984 | 0.163 |
| ss, 1.5 V, 125 °C | 10.88 | 0.227 |
| ss, 3.3 V, -40 °C | 7.371 | 0.0523 |
| ss, 3.3 V, 125 °C | 11.31 | 0.311 |
| ff, 1.5 V, -40 °C | 9.689 | 0.0454 |
| ff, 1.5 V, 125 °C | 15.18 | 0.274 |
| ff, 3.3 V, -40 °C | 10.22 | 0.0983 |
| ff, 3.3 V, 125 °C | 15.82 | 0.317 |

Figures from the whole run, run folders in build/signoff/ldo/spec/iq.

`ground_current` is met with 10.061 uA at tt, 2.5 V, 27 °C against the specification's limit of at most 14 uA. The ground current exceeds 14 uA at the ends of the range, with 15.18 uA at ff, 1.5 V, 125 °C and 15.82 uA at ff, 3.3 V, 125 °C. The specification states its limit at the typical corner only, so these runs are not judged. `noload_ripple` is met with 0.32572 mV at tt, 3.3 V, 125 °C against the specification's limit of at most 1 mV. At no load the output limit-cycles at ss with 3.3 V inside the temperature range (at 0 °C, for one), which `noload_ripple` does not run. From 10 uA it regulates.

## Dropout

The dropout testbench first reads the output at 10 uA at the corner supply. It then loads the output with 5 mA and lets the supply fall at 0.05 mV/us, which reads within about 1 mV of a static sweep. The dropout is the supply minus the output where the output has fallen 1% below its light-load value. The supply-level latch clears run at 1.3 V, so the dropout read here is set by that level and not by the pass device.

![Output on a slow supply fall at 5 mA](plots/dropout.png)

*Output on a slow supply fall at 5 mA. Whole run, run folders build/signoff/ldo/spec/dropout (tt_temp_-40, tt_temp_125, ss_temp_-40, ss_temp_125, ff_temp_-40, ff_temp_125).*

| Corner | Output at 10 uA, corner supply (V) | Dropout at 5 mA (mV) |
|---|---|---|
| tt, -40 °C | 1.2003 | 113.5 |
| tt, 125 °C | 1.2023 | 116.1 |
| ss, -40 °C | 1.1993 | 114 |
| ss, 125 °C | 1.202 | 115.3 |
| ff, -40 °C | 1.2009 | 113.7 |
| ff, 125 °C | 1.2027 | 118.9 |

Figures from the whole run, run folders in build/signoff/ldo/spec/dropout.

`dropout` is met with 118.86 mV at ff, 125 °C against the specification's limit of at most 300 mV. That figure is the supply comparator's clearing level. The pass device itself is read by the same testbench at 5 mA with VIN just above the clearing level, against the output at 10 uA (pass_error_pct and vin_clear_v in README.md, Results).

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
| tt, 1.5 V, -40 °C | vfb/inn | 83.1 | 32.8 | 82.9 | 32.3 | 82.9 at 5 mA | 25.4 at 10 uA |
| tt, 1.5 V, -40 °C | drive/pg | 59.3 | 275 | 88.5 | 300 | 59.3 at 10 uA | 9.88 at 10 uA |
| tt, 1.5 V, 125 °C | vfb/inn | 81.5 | 31.9 | 80.7 | 30.9 | 80.7 at 5 mA | 26.6 at 10 uA |
| tt, 1.5 V, 125 °C | drive/pg | 57.9 | 157 | 87.3 | 153 | 57.9 at 10 uA | 12.7 at 10 uA |
| tt, 3.3 V, -40 °C | vfb/inn | 83.5 | 33.1 | 84 | 32.8 | 83.5 at 10 uA | 25.7 at 10 uA |
| tt, 3.3 V, -40 °C | drive/pg | 56.8 | 296 | 84.5 | 358 | 56.8 at 10 uA | 9.18 at 10 uA |
| tt, 3.3 V, 125 °C | vfb/inn | 81.9 | 32.1 | 82.7 | 31.4 | 81.9 at 10 uA | 26.1 at 10 uA |
| tt, 3.3 V, 125 °C | drive/pg | 57.4 | 164 | 88.7 | 193 | 57.4 at 10 uA | 12.2 at 10 uA |
| ss, 1.5 V, -40 °C | vfb/inn | 83.5 | 27.1 | 83.3 | 26.6 | 83.3 at 5 mA | 25 at 10 uA |
| ss, 1.5 V, -40 °C | drive/pg | 53.5 | 269 | 84.5 | 298 | 53.5 at 10 uA | 8.7 at 10 uA |
| ss, 1.5 V, 125 °C | vfb/inn | 81.8 | 26.5 | 80.9 | 25.6 | 80.9 at 5 mA | 26.2 at 10 uA |
| ss, 1.5 V, 125 °C | drive/pg | 60.2 | 144 | 91.5 | 141 | 60.2 at 10 uA | 12.3 at 10 uA |
| ss, 3.3 V, -40 °C | vfb/inn | 83.9 | 27.3 | 84.3 | 27 | 83.9 at 10 uA | 24 at 10 uA |
| ss, 3.3 V, -40 °C | drive/pg | 50.4 | 289 | 79.6 | 351 | 50.4 at 10 uA | 7.99 at 10 uA |
| ss, 3.3 V, 125 °C | vfb/inn | 82.2 | 26.6 | 82.9 | 26.1 | 82.2 at 10 uA | 25.6 at 10 uA |
| ss, 3.3 V, 125 °C | drive/pg | 59.5 | 152 | 91.7 | 185 | 59.5 at 10 uA | 11.8 at 10 uA |
| ff, 1.5 V, -40 °C | vfb/inn | 82.6 | 40.8 | 82.5 | 40.1 | 82.5 at 5 mA | 28 at 10 uA |
| ff, 1.5 V, -40 °C | drive/pg | 63.9 | 272 | 90.2 | 287 | 63.9 at 10 uA | 11.1 at 10 uA |
| ff, 1.5 V, 125 °C | vfb/inn | 81 | 39.5 | 80.4 | 38.1 | 80.4 at 5 mA | 26.9 at 10 uA |
| ff, 1.5 V, 125 °C | drive/pg | 54.5 | 174 | 81.7 | 170 | 54.5 at 10 uA | 13.9 at 10 uA |
| ff, 3.3 V, -40 °C | vfb/inn | 83.1 | 41.2 | 83.5 | 40.7 | 83.1 at 10 uA | 27.2 at 10 uA |
| ff, 3.3 V, -40 °C | drive/pg | 62.4 | 293 | 88.6 | 343 | 62.4 at 10 uA | 10.4 at 10 uA |
| ff, 3.3 V, 125 °C | vfb/inn | 81.5 | 39.8 | 82.4 | 38.9 | 81.5 at 10 uA | 27.4 at 10 uA |
| ff, 3.3 V, 125 °C | drive/pg | 54.2 | 182 | 83.5 | 207 | 54.2 at 10 uA | 13.4 at 10 uA |

Figures from the whole run, run folders in build/signoff/ldo/spec/loopgain.

A third break opens the Cc loop alone at the cc plate while the main loop stays closed, and prints the smallest phase margin over its unity-gain crossings, with its gain margin and the number of crossings. `cc_loop_margin` is met with 53.676 deg at ss, 3.3 V, -40 °C against the specification's limit of at least 45 deg.

`phase_margin` is met with 50.431 deg at ss, 3.3 V, -40 °C against the specification's limit of at least 45 deg. On its own configuration, `core_phase_margin` is met with 50.431 deg at ss, 3.3 V, -40 °C against the specification's limit of at least 45 deg. `settled_ripple` is met with 0.064585 mV at ff, 3.3 V, 125 °C against the specification's limit of at most 2 mV, which would show an inner loop hidden behind the loop-gain break as ringing.

## Load steps

The loadstep testbench steps the load from 50 uA to 3 mA and back with 1 us edges, holding each load for about 30 us, at every corner and both ends of supply and temperature. Undershoot and overshoot are measured from the mean output over the 2 us before each edge.

![Load step from 50 uA to 3 mA and back](plots/loadstep.png)

*Load step from 50 uA to 3 mA and back. Whole run, run folders build/signoff/ldo/spec/loadstep (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Undershoot, 50 uA to 3 mA (mV) | Overshoot, 3 mA to 50 uA (mV) | Boost peak (uA) |
|---|---|---|---|
| tt, 1.5 V, -40 °C | 138.4 | 135.8 | 13.4 |
| tt, 1.5 V, 125 °C | 194.9 | 248.6 | 32.3 |
| tt, 3.3 V, -40 °C | 133.4 | 96.55 | 24.1 |
| tt, 3.3 V, 125 °C | 190.1 | 175.8 | 44.4 |
| ss, 1.5 V, -40 °C | 142.6 | 150.4 | 13.9 |
| ss, 1.5 V, 125 °C | 200.4 | 259.7 | 33.6 |
| ss, 3.3 V, -40 °C | 137.8 | 95.14 | 25.1 |
| ss, 3.3 V, 125 °C | 195.9 | 174.8 | 46 |
| ff, 1.5 V, -40 °C | 134.7 | 125.6 | 12.6 |
| ff, 1.5 V, 125 °C | 189.5 | 237.8 | 30.9 |
| ff, 3.3 V, -40 °C | 129.7 | 96.39 | 22.8 |
| ff, 3.3 V, 125 °C | 184.2 | 177.4 | 42.2 |

Figures from the whole run, run folders in build/signoff/ldo/spec/loadstep.

No row judges the overshoot of this testbench. Its release from 3 mA to 50 uA is judged by `release_overshoot` under Load release.

`undershoot` is met with 200.38 mV at ss, 1.5 V, 125 °C against the specification's limit of at most 300 mV. `undershoot_stretch` (stretch goal) is missed with 200.38 mV at ss, 1.5 V, 125 °C against the specification's limit of at most 150 mV. Over 10 mismatch samples, `undershoot_mismatch` is met with 196.36 mV at tt, 1.5 V, 125 °C, sample 10 against the specification's limit of at most 300 mV.

## Start-up

The startup testbench ramps the supply from 0 V in 10 us, to 2.5 V at every corner and to 1.5 V and 3.3 V at the supply ends, with a resistive load of 10 uA or 5 mA. Settling is the time from the start of the ramp until the output stays within 1% of its final value. The reference current and the current left in the reference's start-up device are read at 160 us.

These rows hold for the 10 us ramp. On slower ramps regulation can start while vin still rises, and the output can then exceed 1.32 V until the ramp ends.

![Start-up on a 10 us ramp to 2.5 V, 10 uA load](plots/startup_10u.png)

*Start-up on a 10 us ramp to 2.5 V, 10 uA load. Whole run, run folders build/signoff/ldo/spec/startup (tt_iload_10u_temp_-40_vdd_2.5, tt_iload_10u_temp_125_vdd_2.5, ss_iload_10u_temp_-40_vdd_2.5, ss_iload_10u_temp_125_vdd_2.5, ff_iload_10u_temp_-40_vdd_2.5, ff_iload_10u_temp_125_vdd_2.5).*

![Start-up on a 10 us ramp to 2.5 V, 5 mA load](plots/startup_5m.png)

*Start-up on a 10 us ramp to 2.5 V, 5 mA load. Whole run, run folders build/signoff/ldo/spec/startup (tt_iload_5m_temp_-40_vdd_2.5, tt_iload_5m_temp_125_vdd_2.5, ss_iload_5m_temp_-40_vdd_2.5, ss_iload_5m_temp_125_vdd_2.5, ff_iload_5m_temp_-40_vdd_2.5, ff_iload_5m_temp_125_vdd_2.5).*

| Corner | Highest output (V) | Settling to 1% (us) | Reference current (uA) | Start-up device (nA) |
|---|---|---|---|---|
| tt, 1.5 V, -40 °C, 10 uA | 1.207 | 28.7 | 0.393 | 3.3e-09 |
| tt, 1.5 V, -40 °C, 5 mA | 1.224 | 41.3 | 0.393 | 3.3e-09 |
| tt, 1.5 V, 125 °C, 10 uA | 1.207 | 27.1 | 0.623 | 0.0053 |
| tt, 1.5 V, 125 °C, 5 mA | 1.212 | 24.8 | 0.623 | 0.0053 |
| tt, 2.5 V, -40 °C, 10 uA | 1.2 | 24.7 | 0.407 | 3.3e-09 |
| tt, 2.5 V, -40 °C, 5 mA | 1.22 | 34.4 | 0.407 | 3.3e-09 |
| tt, 2.5 V, 125 °C, 10 uA | 1.209 | 24.2 | 0.635 | 0.0053 |
| tt, 2.5 V, 125 °C, 5 mA | 1.213 | 22.6 | 0.635 | 0.0053 |
| tt, 3.3 V, -40 °C, 10 uA | 1.201 | 28.9 | 0.417 | 3.3e-09 |
| tt, 3.3 V, -40 °C, 5 mA | 1.215 | 31.4 | 0.417 | 3.3e-09 |
| tt, 3.3 V, 125 °C, 10 uA | 1.212 | 23.7 | 0.646 | 0.0053 |
| tt, 3.3 V, 125 °C, 5 mA | 1.215 | 33.6 | 0.646 | 0.0053 |
| ss, 1.5 V, -40 °C, 10 uA | 1.207 | 33.5 | 0.352 | 8.8e-10 |
| ss, 1.5 V, -40 °C, 5 mA | 1.223 | 48.3 | 0.352 | 8.8e-10 |
| ss, 1.5 V, 125 °C, 10 uA | 1.204 | 33.2 | 0.56 | 0.0025 |
| ss, 1.5 V, 125 °C, 5 mA | 1.207 | 28.9 | 0.56 | 0.0025 |
| ss, 2.5 V, -40 °C, 10 uA | 1.2 | 29.6 | 0.364 | 8.8e-10 |
| ss, 2.5 V, -40 °C, 5 mA | 1.218 | 40 | 0.364 | 8.8e-10 |
| ss, 2.5 V, 125 °C, 10 uA | 1.205 | 30 | 0.571 | 0.0025 |
| ss, 2.5 V, 125 °C, 5 mA | 1.207 | 26.5 | 0.571 | 0.0025 |
| ss, 3.3 V, -40 °C, 10 uA | 1.2 | 33.2 | 0.373 | 8.8e-10 |
| ss, 3.3 V, -40 °C, 5 mA | 1.214 | 36.1 | 0.373 | 8.8e-10 |
| ss, 3.3 V, 125 °C, 10 uA | 1.207 | 28.8 | 0.58 | 0.0025 |
| ss, 3.3 V, 125 °C, 5 mA | 1.209 | 26.3 | 0.58 | 0.0025 |
| ff, 1.5 V, -40 °C, 10 uA | 1.208 | 24.4 | 0.444 | 1.3e-08 |
| ff, 1.5 V, -40 °C, 5 mA | 1.228 | 35.3 | 0.444 | 1.3e-08 |
| ff, 1.5 V, 125 °C, 10 uA | 1.212 | 22.2 | 0.701 | 0.011 |
| ff, 1.5 V, 125 °C, 5 mA | 1.218 | 31.9 | 0.701 | 0.011 |
| ff, 2.5 V, -40 °C, 10 uA | 1.202 | 21.7 | 0.46 | 1.3e-08 |
| ff, 2.5 V, -40 °C, 5 mA | 1.223 | 30 | 0.46 | 1.3e-08 |
| ff, 2.5 V, 125 °C, 10 uA | 1.216 | 30.9 | 0.715 | 0.011 |
| ff, 2.5 V, 125 °C, 5 mA | 1.22 | 32.1 | 0.715 | 0.011 |
| ff, 3.3 V, -40 °C, 10 uA | 1.204 | 22.5 | 0.472 | 1.3e-08 |
| ff, 3.3 V, -40 °C, 5 mA | 1.22 | 28.6 | 0.472 | 1.3e-08 |
| ff, 3.3 V, 125 °C, 10 uA | 1.219 | 33.2 | 0.727 | 0.011 |
| ff, 3.3 V, 125 °C, 5 mA | 1.223 | 33.8 | 0.727 | 0.011 |

Figures from the whole run, run folders in build/signoff/ldo/spec/startup.

- `startup_overshoot` is met with 1.2233 V at ff, 2.5 V, -40 °C, 5 mA against the specification's limit of at most 1.32 V.
- `startup_settling` is met with 39.959 us at ss, 2.5 V, -40 °C, 5 mA against the specification's limit of at most 50 us.
- `startup_ends_overshoot` is met with 1.2279 V at ff, 1.5 V, -40 °C, 5 mA against the specification's limit of at most 1.32 V.
- `startup_ends_settling` is met with 48.258 us at ss, 1.5 V, -40 °C, 5 mA against the specification's limit of at most 50 us.
- `reference_starts` is met with 0.3641 uA at ss, 2.5 V, -40 °C, 10 uA against the specification's limit of at least 0.1 uA.
- `startup_device_off` is met with 0.011216 nA at ff, 2.5 V, 125 °C, 10 uA against the specification's limit of at most 10 nA.
- Over 10 mismatch samples, `startup_mismatch_overshoot` is met with 1.2384 V at tt, 2.5 V, -40 °C, 5 mA, sample 3 against the specification's limit of at most 1.32 V.
- Over 10 mismatch samples, `startup_mismatch_settling` is met with 41.141 us at tt, 2.5 V, 125 °C, 5 mA, sample 3 against the specification's limit of at most 50 us.

## Supply dips and edges

The dip testbench lets the supply fall in 1 us to 0 V, 1.0 V or 1.25 V, holds it there for 10 us or 100 us and ramps it back in 10 us, at both supply and temperature ends and at 10 uA and 5 mA. The table gives the worst of each depth and hold time over those runs.

| Dip to | Held | Highest output (V) | Where | Settling after the return (us) | Where |
|---|---|---|---|---|---|
| 0 V | 10 us | 1.227 | ff, 1.5 V, -40 °C, 5 mA | 37.16 | ss, 1.5 V, -40 °C, 5 mA |
| 0 V | 100 us | 1.227 | ff, 1.5 V, -40 °C, 5 mA | 37.32 | ss, 1.5 V, -40 °C, 5 mA |
| 1 V | 10 us | 1.225 | ff, 1.5 V, -40 °C, 5 mA | 34.71 | ss, 1.5 V, -40 °C, 5 mA |
| 1 V | 100 us | 1.225 | ff, 1.5 V, -40 °C, 5 mA | 34.71 | ss, 1.5 V, -40 °C, 5 mA |
| 1.25 V | 10 us | 1.225 | ff, 1.5 V, -40 °C, 5 mA | 33.75 | ss, 1.5 V, -40 °C, 5 mA |
| 1.25 V | 100 us | 1.225 | ff, 1.5 V, -40 °C, 5 mA | 33.77 | ss, 1.5 V, -40 °C, 5 mA |

Figures from the whole run, rows `dip_overshoot` and `dip_settling` of build/signoff/ldo/spec/values.csv, run folders in build/signoff/ldo/spec/dip.

- `dip_overshoot` is met with 1.2274 V at ff, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us against the specification's limit of at most 1.32 V.
- `dip_settling` is met with 37.318 us at ss, 1.5 V, -40 °C, dip to 0 V, 5 mA, held 100 us against the specification's limit of at most 50 us.
- `dip_reference` is met with 0.35167 uA at ss, 1.5 V, -40 °C, dip to 0 V, 10 uA, held 10 us against the specification's limit of at least 0.1 uA.
- `dip_device_off` is met with 0.01125 nA at ff, 3.3 V, 125 °C, dip to 0 V, 10 uA, held 10 us against the specification's limit of at most 10 nA.

The edges testbench settles at 1.5 V, raises the supply to 3.3 V in 10 us at 150 us and lowers it back to 1.5 V in 10 us at 260 us, with a resistive load of 10 uA or 1 mA. It sets its own supply, so the corner supply does not apply.

| Corner | Highest output (V) | Lowest output (V) |
|---|---|---|
| tt, -40 °C, 10 uA | 1.882 | 0.4947 |
| tt, -40 °C, 1 mA | 1.863 | 0.7184 |
| tt, -40 °C, 5 mA | 1.864 | 0.7127 |
| tt, 125 °C, 10 uA | 1.891 | 0.5919 |
| tt, 125 °C, 1 mA | 1.886 | 0.7167 |
| tt, 125 °C, 5 mA | 1.887 | 0.7147 |
| ss, -40 °C, 10 uA | 1.987 | 0.3403 |
| ss, -40 °C, 1 mA | 1.959 | 0.6143 |
| ss, -40 °C, 5 mA | 1.96 | 0.6045 |
| ss, 125 °C, 10 uA | 1.985 | 0.5117 |
| ss, 125 °C, 1 mA | 1.981 | 0.6926 |
| ss, 125 °C, 5 mA | 1.981 | 0.6902 |
| ff, -40 °C, 10 uA | 1.763 | 0.5929 |
| ff, -40 °C, 1 mA | 1.762 | 0.7488 |
| ff, -40 °C, 5 mA | 1.762 | 0.7454 |
| ff, 125 °C, 10 uA | 1.792 | 0.651 |
| ff, 125 °C, 1 mA | 1.785 | 0.7418 |
| ff, 125 °C, 5 mA | 1.785 | 0.7402 |

Figures from the whole run, run folders in build/signoff/ldo/spec/edges.

- `supply_edge_high`, the highest output from a 10 us supply rise from 1.5 V to 3.3 V on, through the 10 us fall back to 1.5 V and after, is open with 1.9869 V at ss, -40 °C, 10 uA against the specification's limit of at most 1.32 V. Best 1.987 V (ss, -40 C, 10 uA) on the 1.5 to 3.3 V edge, with the extracted core. Cm and Cc carry about 5 uA from nodes that follow VIN into the output, and stage 2 lifts the pass gate only as fast as M5 allows. Five attempts of supply-slope copies in doc/design_notes.rst, Revision 3 attempts.
- `supply_edge_low`, the lowest output over the same supply edges, is open with 0.34032 V at ss, -40 °C, 10 uA against the specification's limit of at least 1.08 V. Best 0.340 V (ss, -40 C, 10 uA) on the 3.3 to 1.5 V edge, with the extracted core. Only M6 (0.33 uA) pulls the pass gate down, so Cm holds it above VIN and the pass device turns off. Five attempts of supply-slope copies in doc/design_notes.rst, Revision 3 attempts.

## Load release

The release testbench holds 3 mA or 5 mA from 81 us and releases it with a 1 us edge at 250 us, to 50 uA after 3 mA and to 10 uA after 5 mA.

| Corner | Highest output (V) | Lowest output after the peak (V) |
|---|---|---|
| tt, 1.5 V, -40 °C, from 3 mA | 1.336 | 1.2 |
| tt, 1.5 V, -40 °C, from 5 mA | 1.416 | 1.161 |
| tt, 1.5 V, 125 °C, from 3 mA | 1.45 | 1.201 |
| tt, 1.5 V, 125 °C, from 5 mA | 1.496 | 1.201 |
| tt, 3.3 V, -40 °C, from 3 mA | 1.296 | 1.102 |
| tt, 3.3 V, -40 °C, from 5 mA | 1.37 | 0.9943 |
| tt, 3.3 V, 125 °C, from 3 mA | 1.377 | 1.141 |
| tt, 3.3 V, 125 °C, from 5 mA | 1.459 | 1.043 |
| ss, 1.5 V, -40 °C, from 3 mA | 1.352 | 1.2 |
| ss, 1.5 V, -40 °C, from 5 mA | 1.44 | 1.187 |
| ss, 1.5 V, 125 °C, from 3 mA | 1.461 | 1.201 |
| ss, 1.5 V, 125 °C, from 5 mA | 1.498 | 1.201 |
| ss, 3.3 V, -40 °C, from 3 mA | 1.294 | 1.088 |
| ss, 3.3 V, -40 °C, from 5 mA | 1.381 | 0.9942 |
| ss, 3.3 V, 125 °C, from 3 mA | 1.376 | 1.121 |
| ss, 3.3 V, 125 °C, from 5 mA | 1.459 | 1.045 |
| ff, 1.5 V, -40 °C, from 3 mA | 1.326 | 1.2 |
| ff, 1.5 V, -40 °C, from 5 mA | 1.4 | 1.142 |
| ff, 1.5 V, 125 °C, from 3 mA | 1.439 | 1.201 |
| ff, 1.5 V, 125 °C, from 5 mA | 1.494 | 1.201 |
| ff, 3.3 V, -40 °C, from 3 mA | 1.296 | 1.123 |
| ff, 3.3 V, -40 °C, from 5 mA | 1.357 | 0.9951 |
| ff, 3.3 V, 125 °C, from 3 mA | 1.379 | 1.161 |
| ff, 3.3 V, 125 °C, from 5 mA | 1.459 | 1.046 |

Figures from the whole run, run folders in build/signoff/ldo/spec/release.

- `release_overshoot`, the highest output after a load release with a 1 us edge, from 3 mA to 50 uA and from 5 mA to 10 uA, is open with 1.4975 V at ss, 1.5 V, 125 °C, from 5 mA against the specification's limit of at most 1.32 V. Best 1.498 V (ss, 125 C, 1.5 V, 5 mA) on the 5 mA to 10 uA release, with the extracted core. The pass gate is lifted only by the Cm coupling and by M5 once n1 falls. Four attempts of revision 3 (spike detectors, a pass-replica clamp, a stronger M5) in doc/design_notes.rst, Revision 3 attempts.
- `release_dip`, the lowest output after the peak that follows the same load release, is open with 0.99424 V at ss, 3.3 V, -40 °C, from 5 mA against the specification's limit of at least 1.164 V. Best 0.994 V (ss, -40 C, 3.3 V, 5 mA) after the 5 mA to 10 uA release, with the extracted core. M5 drives the pass gate past its light-load level and the boost turns it back on only once the output has fallen. Four attempts of revision 3 in doc/design_notes.rst, Revision 3 attempts.

## Supply rejection, output impedance and noise

The psrr testbench applies a small signal on the supply at 1 mA and gives the rejection from 10 Hz to 100 MHz, with the operating point from a 200 us transient after a supply step.

![Supply rejection at 1 mA](plots/psrr.png)

*Supply rejection at 1 mA. Whole run, run folders build/signoff/ldo/spec/psrr (tt_temp_-40_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_1.5, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_1.5, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_1.5, ff_temp_125_vdd_3.3).*

| Corner | Output (V) | Rejection at 1 kHz (dB) | Rejection at 100 kHz (dB) |
|---|---|---|---|
| tt, 1.5 V, -40 °C | 1.2002 | 31.54 | 0.295 |
| tt, 1.5 V, 125 °C | 1.2013 | 31.15 | 0.16 |
| tt, 3.3 V, -40 °C | 1.2004 | 31.61 | 0.346 |
| tt, 3.3 V, 125 °C | 1.2015 | 31.19 | 0.222 |
| ss, 1.5 V, -40 °C | 1.2 | 29.93 | 0.252 |
| ss, 1.5 V, 125 °C | 1.2011 | 29.59 | 0.127 |
| ss, 3.3 V, -40 °C | 1.2002 | 30 | 0.289 |
| ss, 3.3 V, 125 °C | 1.2014 | 29.62 | 0.174 |
| ff, 1.5 V, -40 °C | 1.2004 | 33.37 | 0.433 |
| ff, 1.5 V, 125 °C | 1.2013 | 32.93 | 0.288 |
| ff, 3.3 V, -40 °C | 1.2005 | 33.44 | 0.504 |
| ff, 3.3 V, 125 °C | 1.2016 | 32.97 | 0.369 |

From `make records`, build/records/transistors/spec/psrr (tt_temp_-40_vdd_1.5, tt_temp_125_vdd_1.5, tt_temp_-40_vdd_3.3, tt_temp_125_vdd_3.3, ss_temp_-40_vdd_1.5, ss_temp_125_vdd_1.5, ss_temp_-40_vdd_3.3, ss_temp_125_vdd_3.3, ff_temp_-40_vdd_1.5, ff_temp_125_vdd_1.5, ff_temp_-40_vdd_3.3, ff_temp_125_vdd_3.3), written to build/records/psrr.csv at 2026-12-25 02:59 UTC.

`psrr_stretch` (stretch goal) is missed with 0.12665 dB at ss, 1.5 V, 125 °C against the specification's limit of at least 20 dB.

The zout testbench drives a small-signal current into the output at 10 uA, 1 mA and 5 mA. The table gives the impedance at 1 mA at the corner supply and temperature.

| Corner | At 1 kHz (Ohm) | At 100 kHz (Ohm) | Peak, 10 Hz to 100 MHz (Ohm) |
|---|---|---|---|
| tt, 2.5 V, 27 °C | 0.0722 | 44.3 | 117 |
| ss, 1.5 V, -40 °C | 0.0826 | 36.7 | 112.2 |
| ff, 3.3 V, 125 °C | 0.097 | 57.4 | 128.7 |

From `make records`, build/records/transistors/spec/zout (tt, ss, ff), written to build/records/zout.csv at 2026-12-25 02:59 UTC.

The output noise is a .noise analysis of the netlist with the extracted ldo_core, integrated from 10 Hz to 100 kHz at 1 mA. The 1.0 V source inside the reference fixture is ideal, so the reference source's own noise is not in these figures. The noise of its 10 kOhm source resistor is counted.

| Corner | Output (V) | 10 Hz to 100 kHz (uV rms) | At 1 kHz (nV/rtHz) |
|---|---|---|---|
| tt, 2.5 V, 27 °C | 1.2006 | 145.3 | 979.6 |
| ss, 1.5 V, -40 °C | 1.2 | 124.2 | 871.9 |
| ff, 3.3 V, 125 °C | 1.2016 | 171.6 | 1117 |

From `make records`, build/records/transistors/spec/noise (tt, ss, ff), written to build/records/noise.csv at 2026-12-25 02:59 UTC.

## Load-step train

The train testbench steps the load through every ordered pair of 10 uA, 50 uA, 300 uA, 1 mA, 3 mA and 5 mA, 30 transitions with 1 us edges and 60 us holds, at the corner supply and temperature. The transistors run at tt, and the behavioural model runs the same train at every corner. Undershoot and overshoot are measured from the mean output over the 2 us before each edge, and settling is the time from the edge until the output stays within 1% of its value at the end of the hold.

| From | To | Undershoot, transistors (mV) | Undershoot, model (mV) | Model error (%) | Overshoot, transistors (mV) | Overshoot, model (mV) | Settling, transistors (us) | Settling, model (us) |
|---|---|---|---|---|---|---|---|---|
| 10 uA | 50 uA | 50.79 | 52.19 | 2.76 | 12.93 | 14.36 | 9.26 | 10.4 |
| 50 uA | 10 uA | 14.83 | 9.524 | 35.8 | 29 | 25.88 | 3.02 | 1.54 |
| 10 uA | 300 uA | 109.5 | 96.17 | 12.2 | 3.689 | 12.42 | 3.36 | 9.58 |
| 300 uA | 10 uA | 102.7 | 94.7 | 7.79 | 65.88 | 62.78 | 6.17 | 6.64 |
| 10 uA | 1 mA | 148.7 | 133.4 | 10.3 | 7.957 | 12.23 | 4.48 | 9.96 |
| 1 mA | 10 uA | 164.2 | 183.9 | 12 | 104.8 | 134.5 | 10.4 | 11.9 |
| 10 uA | 3 mA | 199 | 179.6 | 9.75 | 5.328 | 12.12 | 5.26 | 10.7 |
| 3 mA | 10 uA | 175.7 | 175 | 0.398 | 156.5 | 194.9 | 11.7 | 11.8 |
| 10 uA | 5 mA | 227.7 | 205.6 | 9.71 | 4.701 | 12.95 | 5.87 | 12.2 |
| 5 mA | 50 uA | 120.9 | 184.1 | 52.3 | 152.1 | 140.4 | 9.13 | 10.9 |
| 50 uA | 300 uA | 79.44 | 67.16 | 15.5 | 8.115 | 11.39 | 3.02 | 3.79 |
| 300 uA | 50 uA | 5.005 | 3.068 | 38.7 | 38.66 | 36.2 | 1.34 | 1.33 |
| 50 uA | 1 mA | 112.7 | 96.1 | 14.7 | 11.21 | 12.06 | 4.42 | 9.12 |
| 1 mA | 50 uA | 34 | 37.61 | 10.6 | 74.23 | 71.07 | 3.66 | 3.96 |
| 50 uA | 3 mA | 158.7 | 136.6 | 13.9 | 5.517 | 11.74 | 4.79 | 5.61 |
| 3 mA | 50 uA | 95.38 | 118.3 | 24 | 122.2 | 114.9 | 7.29 | 9.04 |
| 50 uA | 5 mA | 185 | 160.9 | 13 | 4.937 | 12.15 | 5.42 | 10.9 |
| 5 mA | 300 uA | 12.05 | 10.61 | 12 | 102 | 94.02 | 1.43 | 1.18 |
| 300 uA | 1 mA | 82.03 | 67.95 | 17.2 | 8.722 | 11.25 | 3.19 | 3.75 |
| 1 mA | 300 uA | 3.351 | 3.492 | 4.21 | 34.16 | 31.72 | 1.25 | 1.23 |
| 300 uA | 3 mA | 117.3 | 94.18 | 19.7 | 6.375 | 11.6 | 4.07 | 4.88 |
| 3 mA | 300 uA | 5.044 | 5.259 | 4.26 | 75.02 | 70.35 | 1.24 | 1.21 |
| 300 uA | 5 mA | 140.5 | 114.1 | 18.8 | 5.474 | 11.43 | 4.74 | 5.53 |
| 5 mA | 1 mA | 5.371 | 5.78 | 7.61 | 63.04 | 59.56 | 1.24 | 1.23 |
| 1 mA | 3 mA | 91.71 | 74.35 | 18.9 | 7.743 | 11.82 | 3.48 | 4.13 |
| 3 mA | 1 mA | 4.137 | 4.361 | 5.41 | 40.99 | 38.62 | 1.25 | 1.25 |
| 1 mA | 5 mA | 111.9 | 87.86 | 21.5 | 6.725 | 11.32 | 4.07 | 4.8 |
| 5 mA | 3 mA | 3.184 | 3.352 | 5.28 | 27.46 | 25.98 | 1.22 | 1.21 |
| 3 mA | 5 mA | 73.49 | 69.49 | 5.44 | 13.83 | 10.2 | 9.73 | 3.55 |
| 5 mA | 10 uA | 169.2 | 168.6 | 0.355 | 186.2 | 220.9 | 11.7 | 11.7 |

From `make records`. The transistor train is the run build/records/train_tt/spec/train/tt at tt, 2.5 V, 27 C, written to build/records/train_tt_transistors.csv at 2026-12-25 02:59 UTC. The model train was run by scripts/model_train.tcl in build/records/model_train with the model cards of build/records/model, written to build/records/train_model.csv at 2026-12-25 03:00 UTC.

| Source | Worst undershoot (mV) | Worst overshoot (mV) | Longest settling (us) |
|---|---|---|---|
| transistors, tt | 227.7, 10 uA to 5 mA | 186.2, 5 mA to 10 uA | 11.7, 3 mA to 10 uA |
| model, tt, 2.5 V, 27 °C | 205.6, 10 uA to 5 mA | 220.9, 5 mA to 10 uA | 12.2, 10 uA to 5 mA |
| model, ss, 1.5 V, -40 °C | 186.7, 10 uA to 5 mA | 150.9, 5 mA to 10 uA | 30.4, 10 uA to 5 mA |
| model, ff, 3.3 V, 125 °C | 242.2, 10 uA to 5 mA | 255.1, 5 mA to 10 uA | 11.6, 5 mA to 10 uA |

The specification has no row for the train. Its transitions are read against the limits of the rows that judge single steps: an undershoot of at most 300 mV (`undershoot`), an overshoot of at most 120 mV, which keeps a 1.2 V output below the 1.32 V of `release_overshoot`, and a model undershoot within 20% of the transistors (`model_agreement`).

These transitions miss them:

| Source | Limit | Transitions | Which |
|---|---|---|---|
| transistors, tt | overshoot, at most 120 mV | 4 | 3 mA to 10 uA (156.5 mV), 5 mA to 50 uA (152.1 mV), 3 mA to 50 uA (122.2 mV), 5 mA to 10 uA (186.2 mV) |
| model, tt | overshoot, at most 120 mV | 4 | 1 mA to 10 uA (134.5 mV), 3 mA to 10 uA (194.9 mV), 5 mA to 50 uA (140.4 mV), 5 mA to 10 uA (220.9 mV) |
| model, tt | model error, at most 20% | 5 | 50 uA to 10 uA (35.8%), 5 mA to 50 uA (52.3%), 300 uA to 50 uA (38.7%), 3 mA to 50 uA (24%), 1 mA to 5 mA (21.5%) |
| model, ss | overshoot, at most 120 mV | 3 | 3 mA to 10 uA (121 mV), 5 mA to 50 uA (124.3 mV), 5 mA to 10 uA (150.9 mV) |
| model, ff | overshoot, at most 120 mV | 6 | 1 mA to 10 uA (145.1 mV), 3 mA to 10 uA (216.2 mV), 5 mA to 50 uA (204.2 mV), 3 mA to 50 uA (168.4 mV), 5 mA to 300 uA (141.2 mV), 5 mA to 10 uA (255.1 mV) |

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
| `pair_gm_s` | core | 2.6074e-06 | 2.3967e-06 | 2.8236e-06 |
| `mirror_gm_s` | core | 4.253e-05 | 4.3621e-05 | 3.8377e-05 |
| `mirror_vsg_v` | core | 0.76091 | 0.85264 | 0.63718 |
| `nd_f` | core | 1.0979e-12 | 1.0705e-12 | 1.1366e-12 |
| `amp_ohm` | core | 3.4366e+07 | 3.585e+07 | 2.007e+07 |
| `amp_vsg_v` | core | 0.77544 | 0.91165 | 0.59344 |
| `amp_f` | core | 2.3353e-13 | 2.3646e-13 | 2.333e-13 |
| `shunt_ohm` | core | 9.1295e+05 | 1.3524e+06 | 5.5271e+05 |
| `shunt_f` | core | 1.3497e-12 | 1.4888e-12 | 1.2115e-12 |
| `cc_f` | core | 1.0011e-11 | 1.1011e-11 | 9.0116e-12 |
| `rz_ohm` | core | 10724 | 12241 | 9295.5 |
| `cm_f` | core | 2.4585e-11 | 2.6965e-11 | 2.2208e-11 |
| `sense_f` | core | 1.8116e-13 | 1.7926e-13 | 1.7742e-13 |
| `pair_max_a` | force | 2.8671e-06 | 2.1012e-06 | 2.9202e-06 |
| `stage2_sink_a` | force | 3.3801e-07 | 2.3863e-07 | 4.9675e-07 |
| `stage2_vt_v` | force | 0.63333 | 0.75817 | 0.4235 |
| `stage2_slope` | force | 1.4337 | 1.4738 | 1.0498 |
| `stage2_spec_a` | force | 6.97e-08 | 5.5606e-08 | 3.9227e-08 |
| `sensor_vt_v` | force | 0.64995 | 0.76953 | 0.4836 |
| `sensor_slope` | force | 0.73363 | 0.7722 | 0.72423 |
| `sensor_spec_a` | force | 2.9394e-07 | 2.5763e-07 | 3.6818e-07 |
| `boost_vt_v` | force | 0.59206 | 0.70177 | 0.44763 |
| `boost_slope` | force | 1.1295 | 1.1492 | 1.1601 |
| `boost_spec_a` | force | 2.0829e-05 | 1.5106e-05 | 2.9838e-05 |
| `boost_max_a` | force | 6.0727e-05 | 2.2369e-05 | 0.00012801 |
| `boost_gain` | force | 14.868 | 7.6724 | 21.263 |

From the whole run, the parameter lines of command.log in build/signoff/ldo/spec/model (tt, ss, ff).

The same testbench then runs the 50 uA to 3 mA load step of the loadstep testbench on the model and on the transistors.

![Load step, Verilog-A model against transistors](plots/model_step.png)

*Load step, Verilog-A model against transistors. Whole run, run folders build/signoff/ldo/spec/model (tt, ss, ff).*

| Corner | Transistors (mV) | Model (mV) | Error (%) | Against 20% |
|---|---|---|---|---|
| tt, 2.5 V, 27 °C | 156 | 135.9 | 12.8 | met |
| ss, 1.5 V, -40 °C | 142.6 | 125.3 | 12.1 | met |
| ff, 3.3 V, 125 °C | 184 | 159.6 | 13.3 | met |

Figures from the whole run, run folders in build/signoff/ldo/spec/model.

`model_agreement` is met with 13.26 % at ff, 3.3 V, 125 °C against the specification's limit of at most 20 %.

## Drawn core

ldo_core is drawn by layout/ldo_core.tcl, which places the kit's generated devices in rows and wires them on one metal4 track per net. The input pair is common-centroid with a dummy at each end of both rows. The tail halves share one centre with the bias diode and the stage-2 sink in an interleaved array of 2 um by 30 um units, and the mirror, M5 and the boost sensor share the 4 um by 4 um unit. Cc, Cm, Cn and the soft-start capacitor are arrays of one 0.2 pF MIM unit, and the resistors have a dummy strip on each side. The n1 track lies six tracks from drive, past sense, the inputs and the soft-start node, so that the coupling from drive into n1 stays small. Substrate ties lie within 10 um of every N+ area, as scripts/kit_rules.py measures. layout/extblock.py adds the EXTBlock and nSD layers that Magic's GDS lacks over rppd and rhigh.

![ldo_core](ldo_core_layout.png)

The drawn core covers 97518 um², and its extracted wiring adds 2.57 pF. `signoff run signoff/ldo_core.toml` finished 2026-12-25 02:31 UTC with verdict PASS, and its layout checks gave these results.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| DRC | note | density rules run only on cells with density = true |
| DRC | note | antenna rules are not run |
| LVS | pass | 30 devices and 10 ports match |
| PEX | pass | 2565 fF and 0 resistors of wiring in build/signoff/ldo_core/netlists/ldo_core.spice |
| PEX | note | wire resistance is extracted only where parasitics = "rc" |

## Logic

The specification asks for no logic, so there is no logic testbench, flow or logic fault, and signoff reports its logic, Liberty and arc checks as not applicable. An output trim and a retention mode would bring the first logic and are later work.
