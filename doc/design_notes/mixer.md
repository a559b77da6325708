<!-- Written by python3 -m clarm.analysis; do not edit. -->

# Mixer design notes

You read here the hand analysis of the mixer. `python3 -m clarm.analysis` sizes the Gm stage at tt
and 27 C on the device table, follows the PTAT law to every corner, and writes this page. The
model solves the operating point with each device on its table curve at its own drain voltage,
under the bias scheme of `clarm/analysis/operating.py`: each 1:16 replica has its drain at the
voltage of the device it copies, and a loop drives its gate. The tail node sits near
0.5 V and the follower gates at 0.25 V, both from the bias block.
The model takes the sinks and sources as ideal current sources and the switching as a square
wave, and it leaves out capacitance, body effect and the switches' own distortion. The schematic
run at the end of this page holds every figure.

## Design at tt and 27 C

| Device | Width | Length | Current |
| --- | --- | --- | --- |
| input nfet_01v8 | 16.11 um | 0.15 um | 400 uA |
| quasi pfet_01v8 | 349.88 um | 0.15 um | 349 uA |
| follower pfet_01v8 | 209.13 um | 0.15 um | 560 uA |
| sink | | | 199 uA |
| quad tail | 80 um switches | 0.15 um | 250 uA |

Degeneration 100 ohm, loads 845.5 ohm. The quasi current and width
cancel the linear common-mode term and leave the least square term that the table allows.

## Budgets

| Budget | Figure | Row | Margin | Verdict |
| --- | --- | --- | --- | --- |
| least gain, tt | 9.731 dB | at least 6 dB | +3.731 | met |
| gain spread, tt | 0.067 dB | at most 3 dB | +2.933 | met |
| common-mode square term over a plain Gilbert's, tt | 0.032  | at most 0.25  | +0.218 | met |
| least gain, ss | 10.160 dB | at least 6 dB | +4.160 | met |
| gain spread, ss | 0.194 dB | at most 3 dB | +2.806 | met |
| common-mode square term over a plain Gilbert's, ss | 0.062  | at most 0.25  | +0.188 | met |
| least gain, ff | 8.709 dB | at least 6 dB | +2.709 | met |
| gain spread, ff | 0.397 dB | at most 3 dB | +2.603 | met |
| common-mode square term over a plain Gilbert's, ff | 0.222  | at most 0.25  | +0.028 | met |
| supply current, ss_hot_low, sign-off | 2.983 mA | at most 4 mA | +1.017 | met |
| supply current, ss_hot_low, by the card | 3.880 mA | at most 4 mA | +0.120 | met |
| supply current, low resistance, 125 C, by the card | 5.052 mA | at most 4 mA | -1.052 | MISSED |
| IIP3, tt | 2.852 dBm | at least -10 dBm | +12.852 | met |
| IIP3, ss_hot_low | 4.751 dBm | at least -10 dBm | +14.751 | met |
| IIP3, ff_cold_high | 1.255 dBm | at least -10 dBm | +11.255 | met |
| IIP2 worst of 40, tt | 86.806 dBm | at least 35 dBm | +51.806 | met |
| IIP2 worst of 40, ss_hot_low | 75.507 dBm | at least 35 dBm | +40.507 | met |
| IIP2 worst of 40, ff_cold_high | 64.538 dBm | at least 35 dBm | +29.538 | met |
| saturation margin, input device, least at ff 125 C 1.62 V | 0.134 V | at least 0.15 V | -0.016 | MISSED |
| saturation margin, switch, least at ff 125 C 1.62 V | 0.673 V | at least 0.15 V | +0.523 | met |
| saturation margin, quasi device, least at ff 125 C 1.98 V | 0.049 V | at least 0.15 V | -0.101 | MISSED |
| saturation margin, follower, least at ff 125 C 1.62 V | 0.531 V | at least 0.15 V | +0.381 | met |
| saturation margin, cascoded sink, least at ff 125 C 1.62 V | 0.134 V | at least 0.15 V | -0.016 | MISSED |
| saturation margin, cascoded source of the follower node, least at ss -40 C 1.62 V | 0.080 V | at least 0.15 V | -0.070 | MISSED |
| conversion gain, tt, schematic | 7.365 dB | at least 6 dB | +1.365 | met |
| IIP3, tt, schematic | -3.212 dBm | at least -10 dBm | +6.788 | met |
| IIP2 with fixed offsets, tt, schematic | 65.643 dBm | at least 35 dBm | +30.643 | met |
| conversion gain, ss_hot_low, schematic | 7.550 dB | at least 6 dB | +1.550 | met |
| IIP3, ss_hot_low, schematic | -2.043 dBm | at least -10 dBm | +7.957 | met |
| IIP2 with fixed offsets, ss_hot_low, schematic | 70.998 dBm | at least 35 dBm | +35.998 | met |
| conversion gain, ff_cold_high, schematic | 6.725 dB | at least 6 dB | +0.725 | met |
| IIP3, ff_cold_high, schematic | -3.117 dBm | at least -10 dBm | +6.883 | met |
| IIP2 with fixed offsets, ff_cold_high, schematic | 62.171 dBm | at least 35 dBm | +27.171 | met |
| supply current, ss_hot_low, schematic with the hand's bias block | 3.063 mA | at most 4 mA | +0.937 | met |
| core time of one schematic two-tone run, worst corner | 255.290 s | at most 190 s | -65.290 | MISSED |
| instances of the mixer, fingers and dummies, bias included | 1354.000  | at most 270  | -1084.000 | MISSED |

## Gain grid, sign-off

The law sets the currents, and the supply moves the operating point through the switches' drains.

| Section | Temperature | Supply | Gain | IIP3 | Square term over a plain Gilbert's | Supply current |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 9.74 dB | 0.68 dBm | 0.032 | 2.009 mA |
| tt | -40 C | 1.8 V | 9.73 dB | 0.70 dBm | 0.023 | 2.009 mA |
| tt | -40 C | 1.98 V | 9.73 dB | 0.72 dBm | 0.014 | 2.009 mA |
| tt | 27 C | 1.62 V | 9.79 dB | 2.83 dBm | 0.013 | 2.586 mA |
| tt | 27 C | 1.8 V | 9.79 dB | 2.85 dBm | 0.005 | 2.586 mA |
| tt | 27 C | 1.98 V | 9.79 dB | 2.87 dBm | -0.004 | 2.586 mA |
| tt | 125 C | 1.62 V | 9.80 dB | 5.29 dBm | -0.004 | 3.431 mA |
| tt | 125 C | 1.8 V | 9.80 dB | 5.31 dBm | -0.012 | 3.431 mA |
| tt | 125 C | 1.98 V | 9.80 dB | 5.33 dBm | -0.020 | 3.431 mA |
| ss | -40 C | 1.62 V | 10.16 dB | 0.33 dBm | 0.062 | 1.747 mA |
| ss | -40 C | 1.8 V | 10.16 dB | 0.35 dBm | 0.056 | 1.747 mA |
| ss | -40 C | 1.98 V | 10.16 dB | 0.37 dBm | 0.050 | 1.747 mA |
| ss | 27 C | 1.62 V | 10.30 dB | 2.35 dBm | 0.061 | 2.249 mA |
| ss | 27 C | 1.8 V | 10.30 dB | 2.37 dBm | 0.056 | 2.249 mA |
| ss | 27 C | 1.98 V | 10.30 dB | 2.38 dBm | 0.052 | 2.249 mA |
| ss | 125 C | 1.62 V | 10.35 dB | 4.74 dBm | 0.045 | 2.983 mA |
| ss | 125 C | 1.8 V | 10.35 dB | 4.75 dBm | 0.041 | 2.983 mA |
| ss | 125 C | 1.98 V | 10.35 dB | 4.76 dBm | 0.037 | 2.983 mA |
| ff | -40 C | 1.62 V | 9.08 dB | 1.23 dBm | -0.072 | 2.363 mA |
| ff | -40 C | 1.8 V | 9.08 dB | 1.25 dBm | -0.090 | 2.363 mA |
| ff | -40 C | 1.98 V | 9.08 dB | 1.27 dBm | -0.106 | 2.363 mA |
| ff | 27 C | 1.62 V | 9.10 dB | 3.39 dBm | -0.041 | 3.042 mA |
| ff | 27 C | 1.8 V | 9.11 dB | 3.41 dBm | -0.058 | 3.042 mA |
| ff | 27 C | 1.98 V | 9.11 dB | 3.43 dBm | -0.073 | 3.042 mA |
| ff | 125 C | 1.62 V | 8.71 dB | 6.05 dBm | -0.181 | 4.036 mA |
| ff | 125 C | 1.8 V | 8.71 dB | 6.08 dBm | -0.203 | 4.036 mA |
| ff | 125 C | 1.98 V | 8.71 dB | 6.10 dBm | -0.222 | 4.036 mA |

## Supply current at the corners

| Corner | Sign-off | By the card |
| --- | --- | --- |
| tt | 2.586 mA | 2.586 mA |
| ss_hot_low | 2.983 mA | 3.880 mA |
| ff_cold_high | 2.363 mA | 2.023 mA |

At low resistance and 125 C, where the PTAT current is highest, the card gives 5.052 mA.

## IIP2, worst of 40 mismatch samples (seed 1)

The leakage model of eq. 2 and 3 takes the switch offsets, the load mismatch and each tail's
square term. It leaves out the switches' own second-order products, which the architecture puts
near 59 dBm, so these figures are upper bounds. Half the quasi width stays far above 35 dBm, so
the `quasi_pair_half` fault is not expected to break the row (design review DR7).

| Corner | Clean design | Half the quasi width |
| --- | --- | --- |
| tt | 86.8 dBm | 55.8 dBm |
| ss_hot_low | 75.5 dBm | 59.3 dBm |
| ff_cold_high | 64.5 dBm | 51.9 dBm |

With the fixed offsets of the feasibility runs (3 mV on the LO_P gates, one switch of each pair,
2 mV on the RF_P input gate and 1 % on the IF_P load) the same model gives
118.2, 91.8, 80.4 dBm at tt, ss_hot_low and ff_cold_high. It also leaves out the switches' own products.

## Schematic run of this design

`make sizing-check` (`python3 -m clarm.study.schematic`) netlisted this sizing file as one cell
from the primitives' templates with the replicas and loops of the model's bias scheme, and ran its
operating point and the real `twotone` bench at each corner, clean and with the fixed offsets. The
two-tone runs hold the input and quasi gates at the voltages that the loops found in the operating
point. It wrote `clarm/analysis/data/schematic.csv`, which names the sizing file it ran by its
SHA-256. The branch currents are those of the P side. The study cell's bias references, sinks and
sources are ideal current sources, its tail target and follower gate bias ideal sources, its loops
amplifiers of gain 1000, and its degeneration, gate-bias resistors and couplings ideal R and C.

| Figure | tt hand | tt schematic | ss_hot_low hand | ss_hot_low schematic | ff_cold_high hand | ff_cold_high schematic |
| --- | --- | --- | --- | --- | --- | --- |
| input device current | 403.14 uA | 402.28 uA | 462.44 uA | 461.99 uA | 374.23 uA | 370.17 uA |
| quasi device current | 343.59 uA | 344.56 uA | 400.94 uA | 401.56 uA | 306.16 uA | 307.62 uA |
| follower current | 565.41 uA | 564.44 uA | 647.58 uA | 646.95 uA | 524.54 uA | 523.07 uA |
| switch current | 129.28 uA | 128.36 uA | 145.52 uA | 144.98 uA | 124.96 uA | 122.20 uA |
| conversion gain | 9.79 dB | 7.37 dB | 10.35 dB | 7.55 dB | 9.08 dB | 6.73 dB |
| IIP3 | 2.85 dBm | -3.21 dBm | 4.74 dBm | -2.04 dBm | 1.27 dBm | -3.12 dBm |
| IIP2, fixed offsets | 118.23 dBm | 65.64 dBm | 91.77 dBm | at least 71.00 dBm | 80.36 dBm | 62.17 dBm |

An IIP2 marked at least is the bound that the floor allows, where the 1 MHz tone lay within
10 dB of the floor. The floor of the clean runs lay at -110.5 to -108.2 dBc.

The tail node sat at 0.513, 0.505, 0.520 V, and the study cell drew 2.436, 2.753, 2.311 mA without the bias core.
One two-tone run took at most 255 s of one core with `.options klu`.
The mixer holds 1354 instances, fingers and dummies counted: the study cell,
the sink and source mirrors of the sizing file, and the whole bias block of sizing/bias.yaml.

The check does not run the gain spread over the 3 x 3 grid, the common-mode square term or the
saturation margins, so those budgets stand on the hand model alone.
