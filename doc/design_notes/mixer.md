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
| input nfet_01v8 | 16.75 um | 0.15 um | 450 uA |
| quasi pfet_01v8 | 539.51 um | 0.15 um | 416 uA |
| follower pfet_01v8 | 194.19 um | 0.15 um | 520 uA |
| sink | | | 226 uA |
| quad tail | 80 um switches | 0.15 um | 260 uA |

Degeneration 100 ohm, loads 845.5 ohm. The quasi current and width
cancel the linear common-mode term and leave the least square term that the table allows.

## Budgets

| Budget | Figure | Row | Margin | Verdict |
| --- | --- | --- | --- | --- |
| least gain, tt | 10.446 dB | at least 6 dB | +4.446 | met |
| gain spread, tt | 0.057 dB | at most 3 dB | +2.943 | met |
| least gain, ss | 10.814 dB | at least 6 dB | +4.814 | met |
| gain spread, ss | 0.236 dB | at most 3 dB | +2.764 | met |
| least gain, ff | 9.605 dB | at least 6 dB | +3.605 | met |
| gain spread, ff | 0.525 dB | at most 3 dB | +2.475 | met |
| supply current, ss_hot_low, sign-off | 3.045 mA | at most 4 mA | +0.955 | met |
| supply current, ss_hot_low, by the card | 3.960 mA | at most 4 mA | +0.040 | met |
| supply current, low resistance, 125 C, by the card | 5.156 mA | at most 4 mA | -1.156 | MISSED |
| IIP3, tt | 2.463 dBm | at least -10 dBm | +12.463 | met |
| IIP3, ss_hot_low | 4.504 dBm | at least -10 dBm | +14.504 | met |
| IIP3, ff_cold_high | 0.778 dBm | at least -10 dBm | +10.778 | met |
| IIP2 worst of 40, tt | 58.241 dBm | at least 35 dBm | +23.241 | met |
| IIP2 worst of 40, ss_hot_low | 59.323 dBm | at least 35 dBm | +24.323 | met |
| IIP2 worst of 40, ff_cold_high | 56.774 dBm | at least 35 dBm | +21.774 | met |
| headroom, load, switch, input device, degeneration | 1.183 V | at least 0 V | +1.183 | met |
| headroom, cascoded pfet source, quasi device, input device, degeneration | 0.327 V | at least 0 V | +0.327 | met |
| headroom, cascoded pfet source, follower, its own gate bias above VSS | 0.441 V | at least 0 V | +0.441 | met |
| headroom, switch gate bias above the tail | 0.720 V | at least 0 V | +0.720 | met |
| core time of one two-tone run, schematic rate | 273.595 s | at most 20 s | -253.595 | MISSED |

## Gain grid, sign-off

The law sets the currents, so the model's gain is the same at 1.62, 1.80 and 1.98 V.

| Section | Temperature | Gain | IIP3 | Square term over a plain Gilbert's | Supply current |
| --- | --- | --- | --- | --- | --- |
| tt | -40 C | 10.45 dB | 0.39 dBm | 0.262 | 2.050 mA |
| tt | 27 C | 10.49 dB | 2.46 dBm | 0.260 | 2.639 mA |
| tt | 125 C | 10.50 dB | 4.98 dBm | 0.263 | 3.501 mA |
| ss | -40 C | 10.81 dB | 0.02 dBm | 0.279 | 1.783 mA |
| ss | 27 C | 10.96 dB | 2.16 dBm | 0.279 | 2.295 mA |
| ss | 125 C | 11.05 dB | 4.50 dBm | 0.285 | 3.045 mA |
| ff | -40 C | 10.13 dB | 0.78 dBm | 0.266 | 2.412 mA |
| ff | 27 C | 10.02 dB | 3.07 dBm | 0.264 | 3.105 mA |
| ff | 125 C | 9.60 dB | 5.76 dBm | 0.210 | 4.119 mA |

## Supply current at the corners

| Corner | Sign-off | By the card |
| --- | --- | --- |
| tt | 2.639 mA | 2.639 mA |
| ss_hot_low | 3.045 mA | 3.960 mA |
| ff_cold_high | 2.412 mA | 2.065 mA |

At low resistance and 125 C, where the PTAT current is highest, the card gives 5.156 mA.

## IIP2, worst of 40 mismatch samples (seed 1)

The leakage model of eq. 2 and 3 takes the switch offsets, the load mismatch and each tail's
square term. It leaves out the switches' own second-order products, which the architecture puts
near 59 dBm, so these figures are upper bounds. Half the quasi width stays far above 35 dBm, so
the `quasi_pair_half` fault is not expected to break the row (design review DR7).

| Corner | Clean design | Half the quasi width |
| --- | --- | --- |
| tt | 58.2 dBm | 59.6 dBm |
| ss_hot_low | 59.3 dBm | 63.4 dBm |
| ff_cold_high | 56.8 dBm | 57.9 dBm |

## Core time

The mixer's netlist holds about 764 instances, fingers and dummies counted. At the
26.5 s of one core that a 74-device schematic cell took (design review DR6), one two-tone run needs
about 274 s before extraction adds its parasitics.
