<!-- Written by python3 -m clarm.analysis; do not edit. -->

# Mixer design notes

You read here the hand analysis of the mixer. `python3 -m clarm.analysis` sizes the Gm stage at tt
and 27 C on the device table, follows the PTAT law to every corner, and writes this page. The
model solves each device on its table curve with ideal current sources, ideal replica bias and
square-wave switching; it leaves out output resistance, body effect, capacitance and the
switches' own distortion, so simulation must confirm every figure.

## Design at tt and 27 C

| Device | Width | Length | Current |
| --- | --- | --- | --- |
| input nfet_01v8 | 14.89 um | 0.15 um | 400 uA |
| quasi pfet_01v8 | 387.57 um | 0.15 um | 339 uA |
| follower pfet_01v8 | 209.13 um | 0.15 um | 560 uA |
| sink | | | 189 uA |
| quad tail | 80 um switches | 0.15 um | 250 uA |

Degeneration 100 ohm, loads 845.5 ohm. The quasi current and width
cancel the linear common-mode term and leave the least square term that the table allows.

## Budgets

| Budget | Figure | Row | Margin | Verdict |
| --- | --- | --- | --- | --- |
| least gain, tt | 9.727 dB | at least 6 dB | +3.727 | met |
| gain spread, tt | 0.061 dB | at most 3 dB | +2.939 | met |
| common-mode square term over a plain Gilbert's, tt | 0.016  | at most 0.25  | +0.234 | met |
| least gain, ss | 10.079 dB | at least 6 dB | +4.079 | met |
| gain spread, ss | 0.243 dB | at most 3 dB | +2.757 | met |
| common-mode square term over a plain Gilbert's, ss | 0.044  | at most 0.25  | +0.206 | met |
| least gain, ff | 8.895 dB | at least 6 dB | +2.895 | met |
| gain spread, ff | 0.539 dB | at most 3 dB | +2.461 | met |
| common-mode square term over a plain Gilbert's, ff | 0.128  | at most 0.25  | +0.122 | met |
| supply current, ss_hot_low, sign-off | 2.916 mA | at most 4 mA | +1.084 | met |
| supply current, ss_hot_low, by the card | 3.793 mA | at most 4 mA | +0.207 | met |
| supply current, low resistance, 125 C, by the card | 4.938 mA | at most 4 mA | -0.938 | MISSED |
| IIP3, tt | 2.627 dBm | at least -10 dBm | +12.627 | met |
| IIP3, ss_hot_low | 4.730 dBm | at least -10 dBm | +14.730 | met |
| IIP3, ff_cold_high | 1.026 dBm | at least -10 dBm | +11.026 | met |
| IIP2 worst of 40, tt | 86.152 dBm | at least 35 dBm | +51.152 | met |
| IIP2 worst of 40, ss_hot_low | 76.682 dBm | at least 35 dBm | +41.682 | met |
| IIP2 worst of 40, ff_cold_high | 82.553 dBm | at least 35 dBm | +47.553 | met |
| headroom, load, switch, input device, degeneration | 1.193 V | at least 0 V | +1.193 | met |
| headroom, cascoded pfet source, quasi device, input device, degeneration | 0.322 V | at least 0 V | +0.322 | met |
| headroom, cascoded pfet source, follower, its own gate bias above VSS | 0.440 V | at least 0 V | +0.440 | met |
| headroom, switch gate bias above the tail | 0.725 V | at least 0 V | +0.725 | met |
| core time of one two-tone run, schematic rate | 258.554 s | at most 20 s | -238.554 | MISSED |

## Gain grid, sign-off

The law sets the currents, so the model's gain is the same at 1.62, 1.80 and 1.98 V.

| Section | Temperature | Gain | IIP3 | Square term over a plain Gilbert's | Supply current |
| --- | --- | --- | --- | --- | --- |
| tt | -40 C | 9.73 dB | 0.59 dBm | 0.016 | 1.964 mA |
| tt | 27 C | 9.77 dB | 2.63 dBm | 0.003 | 2.528 mA |
| tt | 125 C | 9.79 dB | 5.15 dBm | -0.006 | 3.353 mA |
| ss | -40 C | 10.08 dB | 0.39 dBm | 0.044 | 1.708 mA |
| ss | 27 C | 10.23 dB | 2.42 dBm | 0.040 | 2.198 mA |
| ss | 125 C | 10.32 dB | 4.73 dBm | 0.037 | 2.916 mA |
| ff | -40 C | 9.43 dB | 1.03 dBm | 0.002 | 2.310 mA |
| ff | 27 C | 9.32 dB | 3.28 dBm | -0.001 | 2.974 mA |
| ff | 125 C | 8.90 dB | 5.84 dBm | -0.128 | 3.945 mA |

## Supply current at the corners

| Corner | Sign-off | By the card |
| --- | --- | --- |
| tt | 2.528 mA | 2.528 mA |
| ss_hot_low | 2.916 mA | 3.793 mA |
| ff_cold_high | 2.310 mA | 1.978 mA |

At low resistance and 125 C, where the PTAT current is highest, the card gives 4.938 mA.

## IIP2, worst of 40 mismatch samples (seed 1)

The leakage model of eq. 2 and 3 takes the switch offsets, the load mismatch and each tail's
square term. It leaves out the switches' own second-order products, which the architecture puts
near 59 dBm, so these figures are upper bounds. Half the quasi width stays far above 35 dBm, so
the `quasi_pair_half` fault is not expected to break the row (design review DR7).

| Corner | Clean design | Half the quasi width |
| --- | --- | --- |
| tt | 86.2 dBm | 55.5 dBm |
| ss_hot_low | 76.7 dBm | 58.9 dBm |
| ff_cold_high | 82.6 dBm | 53.9 dBm |

## Core time

The mixer's netlist holds about 722 instances, fingers and dummies counted. At the
26.5 s of one core that a 74-device schematic cell took (design review DR6), one two-tone run needs
about 259 s before extraction adds its parasitics.
