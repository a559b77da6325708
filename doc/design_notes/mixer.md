<!-- Written by python3 -m clarm.analysis; do not edit. -->

# Mixer design notes

You read here the hand analysis of the mixer. `python3 -m clarm.analysis` sizes the Gm stage at tt
and 27 C on the device table, follows the PTAT law to every corner, and writes this page. The
model solves the operating point with each device on its table curve at its own drain voltage,
under the bias scheme of `clarm/analysis/operating.py`: each 1:16 replica has its drain at the
voltage of the device it copies, and a loop drives its gate. The tail node sits near
0.5 V and the follower gates at 0.25 V at 27 C, both PTAT, from IB_SWITCH
of the bias block through a res_xhigh_po string.
The model takes the sinks and sources as ideal current sources and the switching as a square
wave, and it leaves out capacitance, body effect and the switches' own distortion. The schematic
run at the end of this page holds every figure.

## Design at tt and 27 C

| Device | Width | Length | Current |
| --- | --- | --- | --- |
| input nfet_01v8 | 16.11 um | 0.15 um | 400 uA |
| quasi pfet_01v8 | 349.88 um | 0.15 um | 360 uA |
| follower pfet_01v8 | 209.13 um | 0.15 um | 600 uA |
| sink | | | 160 uA |
| quad tail | 80 um switches | 0.15 um | 200 uA |

Degeneration 100 ohm, loads 845.5 ohm. The quasi current and width
cancel the linear common-mode term and leave the least square term that the table allows.

## Budgets

| Budget | Figure | Row | Margin | Verdict |
| --- | --- | --- | --- | --- |
| least gain, tt, hand model | 9.867 dB | at least 6 dB | +3.867 | met |
| gain spread, tt | 0.133 dB | at most 3 dB | +2.867 | met |
| common-mode square term over a plain Gilbert's, tt | 0.054  | at most 0.25  | +0.196 | met |
| least gain, ss, hand model | 10.288 dB | at least 6 dB | +4.288 | met |
| gain spread, ss | 0.278 dB | at most 3 dB | +2.722 | met |
| common-mode square term over a plain Gilbert's, ss | 0.040  | at most 0.25  | +0.210 | met |
| least gain, ff, hand model | 8.873 dB | at least 6 dB | +2.873 | met |
| gain spread, ff | 0.392 dB | at most 3 dB | +2.608 | met |
| common-mode square term over a plain Gilbert's, ff | 0.190  | at most 0.25  | +0.060 | met |
| supply current, ss_hot_low, sign-off | 2.989 mA | at most 4 mA | +1.011 | met |
| supply current, ss_hot_low, by the card | 3.888 mA | at most 4 mA | +0.112 | met |
| supply current, low resistance, 125 C, by the card | 5.062 mA | at most 4 mA | -1.062 | MISSED |
| IIP3, tt | 2.968 dBm | at least -10 dBm | +12.968 | met |
| IIP3, ss_hot_low | 4.875 dBm | at least -10 dBm | +14.875 | met |
| IIP3, ff_cold_high | 1.375 dBm | at least -10 dBm | +11.375 | met |
| IIP2 worst of 40, tt | 73.192 dBm | at least 35 dBm | +38.192 | met |
| IIP2 worst of 40, ss_hot_low | 75.924 dBm | at least 35 dBm | +40.924 | met |
| IIP2 worst of 40, ff_cold_high | 59.720 dBm | at least 35 dBm | +24.720 | met |
| saturation margin, input device, least at ff -40 C 1.62 V | 0.187 V | at least 0.15 V | +0.037 | met |
| saturation margin, switch, least at ff 125 C 1.62 V | 0.578 V | at least 0.15 V | +0.428 | met |
| saturation margin, quasi device, least at ff 125 C 1.98 V | -0.039 V | at least 0.15 V | -0.189 | MISSED |
| saturation margin, follower, least at ff 125 C 1.62 V | 0.603 V | at least 0.15 V | +0.453 | met |
| saturation margin, sink, least at ff -40 C 1.62 V | 0.231 V | at least 0.15 V | +0.081 | met |
| saturation margin, source of the follower node, least at ss 125 C 1.62 V | -0.009 V | at least 0.15 V | -0.159 | MISSED |
| conversion gain, tt, schematic | 7.025 dB | at least 6 dB | +1.025 | met |
| IIP3, tt, schematic | -4.101 dBm | at least -10 dBm | +5.899 | met |
| IIP2 with fixed offsets, tt, schematic | 45.335 dBm | at least 35 dBm | +10.335 | met |
| conversion gain, ss_hot_low, schematic | 6.930 dB | at least 6 dB | +0.930 | met |
| IIP3, ss_hot_low, schematic | -3.030 dBm | at least -10 dBm | +6.970 | met |
| IIP2 with fixed offsets, ss_hot_low, schematic | 42.379 dBm | at least 35 dBm | +7.379 | met |
| conversion gain, ff_cold_high, schematic | 6.834 dB | at least 6 dB | +0.834 | met |
| IIP3, ff_cold_high, schematic | -4.215 dBm | at least -10 dBm | +5.785 | met |
| IIP2 with fixed offsets, ff_cold_high, schematic | 43.953 dBm | at least 35 dBm | +8.953 | met |
| supply current, ss_hot_low, schematic, bias included | 2.981 mA | at most 4 mA | +1.019 | met |
| core time of one schematic two-tone run at 40 ps, tt | 230.430 s | at most 150 s | -80.430 | MISSED |
| instances of the mixer, fingers and dummies, bias included | 754.000  | at most 650  | -104.000 | MISSED |

## Gain grid, sign-off

The law sets the currents, and the supply moves the operating point through the switches' drains.
Every row is the hand model's. The template's schematic fails the 6 dB gain row at ff and 125 C,
at both 1.62 V and 1.98 V, where the quasi devices leave saturation, and `make sizing-check` does
not run that point.

| Section | Temperature | Supply | Gain | IIP3 | Square term over a plain Gilbert's | Supply current |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -40 C | 1.62 V | 9.87 dB | 0.78 dBm | -0.037 | 2.013 mA |
| tt | -40 C | 1.8 V | 9.87 dB | 0.80 dBm | -0.046 | 2.013 mA |
| tt | -40 C | 1.98 V | 9.87 dB | 0.82 dBm | -0.054 | 2.013 mA |
| tt | 27 C | 1.62 V | 9.96 dB | 2.95 dBm | -0.034 | 2.591 mA |
| tt | 27 C | 1.8 V | 9.95 dB | 2.97 dBm | -0.043 | 2.591 mA |
| tt | 27 C | 1.98 V | 9.95 dB | 2.99 dBm | -0.050 | 2.591 mA |
| tt | 125 C | 1.62 V | 10.00 dB | 5.42 dBm | -0.003 | 3.437 mA |
| tt | 125 C | 1.8 V | 10.00 dB | 5.44 dBm | -0.012 | 3.437 mA |
| tt | 125 C | 1.98 V | 9.99 dB | 5.46 dBm | -0.019 | 3.437 mA |
| ss | -40 C | 1.62 V | 10.29 dB | 0.43 dBm | -0.004 | 1.750 mA |
| ss | -40 C | 1.8 V | 10.29 dB | 0.45 dBm | -0.009 | 1.750 mA |
| ss | -40 C | 1.98 V | 10.29 dB | 0.46 dBm | -0.014 | 1.750 mA |
| ss | 27 C | 1.62 V | 10.46 dB | 2.46 dBm | 0.015 | 2.253 mA |
| ss | 27 C | 1.8 V | 10.46 dB | 2.48 dBm | 0.010 | 2.253 mA |
| ss | 27 C | 1.98 V | 10.46 dB | 2.49 dBm | 0.006 | 2.253 mA |
| ss | 125 C | 1.62 V | 10.57 dB | 4.86 dBm | 0.040 | 2.989 mA |
| ss | 125 C | 1.8 V | 10.56 dB | 4.87 dBm | 0.036 | 2.989 mA |
| ss | 125 C | 1.98 V | 10.56 dB | 4.89 dBm | 0.032 | 2.989 mA |
| ff | -40 C | 1.62 V | 9.12 dB | 1.35 dBm | -0.158 | 2.368 mA |
| ff | -40 C | 1.8 V | 9.12 dB | 1.38 dBm | -0.176 | 2.368 mA |
| ff | -40 C | 1.98 V | 9.12 dB | 1.40 dBm | -0.190 | 2.368 mA |
| ff | 27 C | 1.62 V | 9.27 dB | 3.48 dBm | -0.090 | 3.049 mA |
| ff | 27 C | 1.8 V | 9.26 dB | 3.50 dBm | -0.106 | 3.049 mA |
| ff | 27 C | 1.98 V | 9.26 dB | 3.52 dBm | -0.120 | 3.049 mA |
| ff | 125 C | 1.62 V | 8.91 dB | 6.20 dBm | -0.122 | 4.044 mA |
| ff | 125 C | 1.8 V | 8.89 dB | 6.23 dBm | -0.137 | 4.044 mA |
| ff | 125 C | 1.98 V | 8.87 dB | 6.26 dBm | -0.149 | 4.044 mA |

## Supply current at the corners

| Corner | Sign-off | By the card |
| --- | --- | --- |
| tt | 2.591 mA | 2.591 mA |
| ss_hot_low | 2.989 mA | 3.888 mA |
| ff_cold_high | 2.368 mA | 2.027 mA |

At low resistance and 125 C, where the PTAT current is highest, the card gives 5.062 mA.

## IIP2, worst of 40 mismatch samples (seed 1)

The leakage model of eq. 2 and 3 takes the switch offsets, the load mismatch and each tail's
square term. It leaves out the switches' own second-order products, which the architecture puts
near 59 dBm, so these figures are upper bounds. Half the quasi width stays far above 35 dBm, so
the `quasi_pair_half` fault is not expected to break the row (design review DR7).

| Corner | Clean design | Half the quasi width |
| --- | --- | --- |
| tt | 73.2 dBm | 55.0 dBm |
| ss_hot_low | 75.9 dBm | 60.1 dBm |
| ff_cold_high | 59.7 dBm | 50.6 dBm |

With the fixed offsets of the feasibility runs (3 mV on the LO_P gates, one switch of each pair,
2 mV on the RF_P input gate and 1 % on the IF_P load) the same model gives
88.8, 92.2, 75.5 dBm at tt, ss_hot_low and ff_cold_high. It also leaves out the switches' own products.

## Schematic run of this design

`make sizing-check` (`python3 -m clarm.study.schematic`) renders the mixer's template
`templates/mixer.spice.j2` from this sizing file, bias block included, and runs its operating point
and the real `twotone` bench at each corner, clean and with the fixed offsets, every loop and
mirror live. It wrote `clarm/analysis/data/schematic.csv`, which names the sizing file it ran by its
SHA-256. The branch currents are those of the P side, through ammeters that the check inserts.

| Figure | tt hand | tt schematic | ss_hot_low hand | ss_hot_low schematic | ff_cold_high hand | ff_cold_high schematic |
| --- | --- | --- | --- | --- | --- | --- |
| input device current | 403.41 uA | 399.27 uA | 461.86 uA | 460.61 uA | 376.57 uA | 366.45 uA |
| quasi device current | 353.89 uA | 333.40 uA | 414.27 uA | 391.42 uA | 313.87 uA | 290.19 uA |
| follower current | 606.11 uA | 558.23 uA | 693.08 uA | 584.68 uA | 563.43 uA | 532.58 uA |
| sink current | 160.00 uA | 154.26 uA | 184.56 uA | 182.20 uA | 146.22 uA | 138.00 uA |
| switch current | 104.76 uA | 110.07 uA | 116.07 uA | 125.70 uA | 104.46 uA | 107.13 uA |
| conversion gain | 9.95 dB | 7.02 dB | 10.57 dB | 6.93 dB | 9.12 dB | 6.83 dB |
| IIP3 | 2.97 dBm | -4.10 dBm | 4.86 dBm | -3.03 dBm | 1.40 dBm | -4.22 dBm |
| IIP2, fixed offsets | 88.84 dBm | at least 45.33 dBm | 92.18 dBm | at least 42.38 dBm | 75.53 dBm | at least 43.95 dBm |

An IIP2 marked at least is the bound that the floor allows, where the 1 MHz tone lay within
10 dB of the floor. The floor of the clean runs lay at -84.6 to -82.1 dBc,
where the study cell with ideal biases read about -108 dBc. In the clean tt run of the commit
that added the template the IF output's bins fell from -73 dBc at 0 to 3 MHz to -88 dBc at 19 MHz,
the spectrum of a drift: the bias loops settle inside the window after the LO starts. So IIP2
reads only as the floor's bound, which `signoff/pending` lists.

The tail node sat at 0.521, 0.649, 0.413 V, and the whole mixer drew 2.706, 2.981, 2.544 mA, bias included.
The clean tt two-tone run took 230.4 s of one core with `.options klu`
at the benches' 40 ps maximum step, six runs side by side. The two steps gave at tt, in runs
of `--corners tt --step 20p` and `--step 40p` side by side:

| Maximum step | Gain | IIP3 | Core time of the clean run |
| --- | --- | --- | --- |
| 20 ps | 6.934 dB | -4.044 dBm | 391.8 s |
| 40 ps | 6.956 dB | -3.986 dBm | 209.5 s |

The mixer holds these kit device instances, fingers and dummies counted:

| Part | Instances |
| --- | --- |
| bias block | 344 |
| input pair | 48 |
| degeneration | 10 |
| quasi devices | 40 |
| followers | 64 |
| switch quad | 80 |
| loads | 10 |
| baseband capacitors | 36 |
| sinks | 22 |
| sources | 38 |
| replicas and cascode | 25 |
| quasi loop amplifier | 19 |
| coupling and hold capacitors | 9 |
| bias resistors | 9 |
| whole mixer | 754 |

The check does not run the gain spread over the 3 x 3 grid, the common-mode square term, the
saturation margins or the loops' phase margins, so those stand on the hand model alone or are not
run yet.

## Loops of the bias scheme

`python3 -m clarm.study.mixer_loops` breaks each bias loop of the template with Tian's probe, the
input loop at the input gate bias B1 and the quasi loop at the quasi gates BQ, and runs both AC
injections at the operating point with the LO at rest. It wrote `clarm/analysis/data/mixer_loops.csv`,
which names the rendered netlist by its SHA-256.

| Loop | Corner | DC gain | Unity | Phase margin |
| --- | --- | --- | --- | --- |
| input | ff_cold_high | 44.8 dB | 5.66 MHz | 117.5 deg |
| input | ss_hot_low | 47.3 dB | 3.66 MHz | 117.8 deg |
| input | tt | 47.0 dB | 4.59 MHz | 118.1 deg |
| quasi | ff_cold_high | 30.8 dB | 2.94 MHz | 90.0 deg |
| quasi | ss_hot_low | 37.7 dB | 2.51 MHz | 88.9 deg |
| quasi | tt | 35.1 dB | 2.88 MHz | 89.3 deg |

Every loop keeps at least 45 degrees at every corner.
