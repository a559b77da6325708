# Bias resistor temperature coefficients

This note shows how the bias block behaves when its PTAT resistor follows
the card's temperature coefficients, and how to run the study again. The
block's branch current is kT/q ln 8 over a res_xhigh_po resistor of two
units, each 5.73 um wide and 7.65 um long. The kit writes that resistor's
body as a voltage-dependent resistance, so ngspice drops the body's tc1 and
tc2, and in every sign-off run the resistor is flat over temperature. By
the card the resistor is 1.178 times its 27 C value at -40 C and 0.784 times
at 125 C. Sign-off judges the kit's model as it is, so this study runs
outside CI.

## Running the study

```
python3 -m clarm.study.bias_tc [--workers N] [--runs build/bias_tc]
```

Build the layout first with `make netlists layouts`. The command then runs
`signoff extract signoff/bias.toml bias`, which writes the
capacitance-only extraction that sign-off judges to
`build/extracted/bias.spice`, and runs every point on two netlists:

| Netlist | Resistor |
| --- | --- |
| kit | the extracted netlist as it is, each unit the kit's res_xhigh_po |
| card | the same text, each unit a plain ngspice resistor with the card's coefficients |

For the card netlist the command turns each line
`X<name> A B SUB sky130_fd_pr__res_xhigh_po_<W> l=<L>` into
`RX<name> A B <R27> tc1=<TC1> tc2=<TC2>` and leaves every other line as it
is. The substrate terminal is dropped. R27 is the kit's own resistance of
that unit at 27 C and the point's corner, which a tiny ngspice run measures
with 1 mV across the unit. The same run reads the card's tc1, tc2 and tnom
from the kit's models file at that corner. The card gives them about 25 C
and ngspice about 27 C, so the command restates them about 27 C on the same
curve. A res_xhigh_po line that the command cannot parse stops it with one
line.

| Resistor corner | R27 of one unit | TC1 | TC2 |
| --- | --- | --- | --- |
| typical | 2728.73 ohm | -2.4714e-3 per K | 2.7134e-6 per K2 |
| high | 3136.71 ohm | -2.6229e-3 per K | 2.7142e-6 per K2 |
| low | 2320.75 ohm | -2.3199e-3 per K | 2.7126e-6 per K2 |

The unit's two heads, 1.9 % of its value, have smaller coefficients of
their own on the card. The plain resistor gives them the body's, which puts
it 0.34 % above the card's whole unit at -40 C and 0.11 % below at 125 C.
The module's docstring gives the kit's equations.

The points are the three corners of `signoff/bias.limits.toml` and the two
points of the bias's current budget at the card's extremes of resistance:

| Point | Devices | Resistors and capacitors | Supply | Temperature |
| --- | --- | --- | --- | --- |
| tt | tt | typical | 1.8 V | 27 C |
| ss_hot_low | ss | high | 1.62 V | 125 C |
| ff_cold_high | ff | low | 1.98 V | -40 C |
| low_res_hot | tt | low | 1.98 V | 125 C |
| high_res_cold | ss | high | 1.62 V | -40 C |

At every point the real dc bench and the real startup bench, with supply
ramps of 1 us and 100 us, run with their post scripts as signoff runs them,
one ngspice run of one thread a worker. At the three corners the kit
netlist's run is the one that signoff makes. The branch current is the
current of IB_SWITCH at the point's own supply, as the dc post script notes
it. The command writes `clarm/analysis/data/bias_tc.csv`, which names the
extracted netlist by its SHA-256, prints the table below, and prints a
MISSED line for each figure outside its row. It runs three workers unless
you give --workers.

## Results

These figures come from `python3 -m clarm.study.bias_tc --workers 2` on the
commit that doubled the bias amplifier's compensation MiM to 56 um (issue 26),
in 259 s of wall time on a loaded machine.

| Point | Branch current, kit | Branch current, card | Supply current, kit | Supply current, card |
| --- | --- | --- | --- | --- |
| tt | 9.804 uA | 9.799 uA | 206.56 uA | 206.46 uA |
| ss_hot_low | 11.390 uA | 14.789 uA | 240.07 uA | 311.56 uA |
| ff_cold_high | 8.914 uA | 7.628 uA | 188.57 uA | 161.72 uA |
| low_res_hot | 15.516 uA | 19.420 uA | 325.88 uA | 407.24 uA |
| high_res_cold | 6.558 uA | 5.519 uA | 138.32 uA | 116.54 uA |

| Point | dvbe_ratio, kit | dvbe_ratio, card | Line regulation, kit | Line regulation, card | Settle, 1 us ramp, kit | Settle, 1 us ramp, card | Settle, 100 us ramp, kit | Settle, 100 us ramp, card |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.1211 | 2.1211 | 1.361 % | 1.356 % | 2.371 us | 2.379 us | 0.000 us | 0.000 us |
| ss_hot_low | 2.1350 | 2.1443 | 1.093 % | 1.458 % | 3.383 us | 3.359 us | 0.000 us | 3.250 us |
| ff_cold_high | 2.1141 | 2.1116 | 1.757 % | 1.726 % | 1.872 us | 2.105 us | 0.000 us | 0.000 us |
| low_res_hot | 2.1451 | 2.1555 | 1.389 % | 2.282 % | 1.439 us | 1.424 us | 0.000 us | 0.000 us |
| high_res_cold | 2.1112 | 2.1093 | 1.808 % | 1.789 % | 5.014 us | 5.184 us | 1.404 us | 0.099 us |

The limits are 1.975 to 2.183 for dvbe_ratio, 3 % for line regulation,
500 uA for supply current and 10 us for settling. At 27 C the two netlists
agree within 0.05 %, the kit's substrate term. Hot, the card's resistor
raises the branch current by 30 % at ss_hot_low and 25 % at low_res_hot,
and cold it lowers it by 14 % at ff_cold_high and 16 % at high_res_cold.
The most supply current the bias draws is 407.24 uA, with the card's
resistor at low_res_hot, inside the row.

## Misses

No figure of either netlist misses its row. The worst line regulation is
2.282 %, with the card's resistor at low_res_hot, from IB_SOURCES, the
largest output. Before the redesign of issue 26 the same point read 3.033 %
against 3 %, where IB_SOURCES came from a cascode in triode.

The first run of the study, with the startup bench on the trapezoidal rule,
also read 62.019 us for the 1 us ramp at high_res_cold. Every output had
settled 6.6 us after the supply's 90 % point, but IB_QUASI then alternated
by 2.0 % of its value from one 20 ns step to the next, the trapezoidal
rule's ringing, and the 2 % band just caught the swing. The startup bench
now integrates with Gear's method.

## Checks

`tests/test_bias_tc.py` runs the replacement on the stand-in
`tests/cases/bias_tc/resistors.spice` and checks each unit's value, tc1 and
tc2, the dropped substrate, the untouched lines, and a one-line failure for
each res_xhigh_po line that the command cannot parse. It checks the
restated coefficients against the card's curve, probes one kit unit at each
resistor corner against the card's equations, and runs one replaced
resistor in ngspice at 27 C, 125 C and -40 C against
R27 (1 + TC1 dT + TC2 dT^2). It holds the committed results to the
extracted netlist's digest and refuses garbled or missing results. If
`build/extracted/bias.spice` is missing, the test renders, draws and
extracts the block first. It holds every point of both netlists to the four
rows, where a miss would be a strict xfail under its row of
`signoff/pending`. If the netlist changes, the digest test fails until you
run the command again.
