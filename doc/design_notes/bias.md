<!-- Written by python3 -m clarm.analysis; do not edit. -->

# Bias design notes

You read here the hand analysis of the bias block, which `python3 -m clarm.analysis` writes. The
PTAT core runs 10 uA a branch at 27 C through a res_xhigh_po resistor of
5378 ohm, delta-VBE of a 1:8 pair of 3.40 um PNP units over the current. The law
is PTAT because the mixer's gain then follows the loads and the degeneration, which the bias
current sets together, and the spread stays inside the row; a constant current loses gain at
the hot corner, and a constant-gm loop draws more by the card (design review DR15).

## Budgets

| Budget | Figure | Row | Margin | Verdict |
| --- | --- | --- | --- | --- |
| headroom, emitter under two pfet sources, 1.62 V, -40 C, ss | 0.464 V | at least 0 V | +0.464 | met |
| bias supply current, ss_hot_low, sign-off | 309.277 uA | at most 500 uA | +190.723 | met |
| bias supply current, ss_hot_low, by the card | 402.291 uA | at most 500 uA | +97.709 | met |

The pfet sources of 16 um and 2 um, taken at their W/L of 8 on the device table's 1 um curve,
need 1.250 V of VSG and
0.152 V to stay saturated at ss and -40 C. VEB is the kit test's at tt
and 10 uA, 0.851 V at -40 C, so the amplifier's input pair must work from 0.566 V (125 C) to
0.851 V.

## Crossings of the dc and startup benches

`python3 -m clarm.study.bias_crossings` runs the real dc and startup benches on the block's schematic
where the specification's pairing of devices and resistors breaks, all at 1.62 V. It wrote
`clarm/analysis/data/bias_crossings.csv`, which names the netlist it ran by its SHA-256.

| Crossing | Devices | Resistors | Supply | Temperature | dvbe_ratio | line_reg_pct | idd_ua | settle_us, 1 us ramp | settle_us, 100 us ramp |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | ss | high | 1.62 V | -40 C | 2.1111 | 0.837 % | 143.46 uA | 7.328 us | 2.869 us |
| fast_hot | ff | low | 1.62 V | 125 C | 2.1425 | 1.676 % | 305.41 uA | 2.793 us | 2.885 us |
| fast_high_cold | ff | high | 1.62 V | -40 C | 2.1105 | 0.649 % | 144.06 uA | 5.031 us | 0.000 us |
| fast_high_hot | ff | high | 1.62 V | 125 C | 2.1328 | 0.736 % | 229.92 uA | 3.370 us | 0.000 us |
| slow_low_cold | ss | low | 1.62 V | -40 C | 2.1145 | 1.488 % | 191.99 uA | 5.688 us | 5.061 us |
| slow_low_hot | ss | low | 1.62 V | 125 C | 2.1439 | 2.302 % | 302.61 uA | 5.151 us | 6.876 us |

Every crossing meets the rows of dvbe_ratio, line_regulation, supply_current and startup.
