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
| headroom, lifted emitter under two pfet sources, 1.62 V, -40 C, ss | 0.381 V | at least 0 V | +0.381 | met |
| bias supply current, ss_hot_low, sign-off | 309.277 uA | at most 500 uA | +190.723 | met |
| bias supply current, ss_hot_low, by the card | 402.291 uA | at most 500 uA | +97.709 | met |

The pfet sources of 16 um and 2 um, taken at their W/L of 8 on the device table's 1 um curve,
need 1.250 V of VSG and
0.152 V to stay saturated at ss and -40 C. VEB is the kit test's at tt
and 10 uA, 0.851 V at -40 C. The lift pair adds twice delta-VBE above each branch top,
0.084 V at -40 C, so the amplifier's input pair must work from
0.708 V (125 C) to 0.935 V (-40 C).

## Saturation margins

`python3 -m clarm.study.bias_margins` runs the operating point of the block's schematic with the dc
bench's loads at the three corners and at 1.62, 1.80 and 1.98 V. For one finger of each
transistor that the block means to be saturated it reads VDS and VDSAT of the kit's model, and
the margin VDS - VDSAT must be at least 0.1 V at all nine points. The start-up
devices are switches and are left out. It wrote `clarm/analysis/data/bias_margins.csv`, which
names the netlist it ran by its SHA-256.

| Device | Least margin | At | Margin at tt, 1.80 V |
| --- | --- | --- | --- |
| sources.mref | 0.146 V | ff_cold_high_1.62 | 0.316 V |
| sources.cref | 0.248 V | tt_1.62 | 0.278 V |
| sources.mout1 | 0.146 V | ff_cold_high_1.62 | 0.316 V |
| sources.cout1 | 0.250 V | tt_1.62 | 0.279 V |
| sources.mout2 | 0.147 V | ff_cold_high_1.62 | 0.316 V |
| sources.cout2 | 0.363 V | ss_hot_low_1.62 | 0.494 V |
| amplifier_a | 0.448 V | ff_cold_high_1.62 | 0.655 V |
| amplifier_b | 0.316 V | ff_cold_high_1.62 | 0.513 V |
| load_a | 0.389 V | ss_hot_low_1.62 | 0.475 V |
| load_b | 0.556 V | ss_hot_low_1.98 | 0.616 V |
| tail_diode | 0.494 V | ss_hot_low_1.62 | 0.548 V |
| tail | 0.132 V | ss_hot_low_1.62 | 0.245 V |
| stage | 0.420 V | ss_hot_low_1.62 | 0.693 V |
| stage_diode | 0.532 V | ss_hot_low_1.98 | 0.585 V |
| drive | 0.252 V | ff_cold_high_1.62 | 0.468 V |
| gate_diode | 0.872 V | ss_hot_low_1.98 | 1.019 V |
| outputs.mref | 0.147 V | ff_cold_high_1.62 | 0.316 V |
| outputs.cref | 0.285 V | ss_hot_low_1.62 | 0.428 V |
| outputs.mout1 | 0.147 V | ff_cold_high_1.62 | 0.316 V |
| outputs.cout1 | 0.468 V | ss_hot_low_1.62 | 0.624 V |
| outputs.mout2 | 0.146 V | ff_cold_high_1.62 | 0.316 V |
| outputs.cout2 | 0.111 V | ss_hot_low_1.62 | 0.305 V |
| taps.mref | 0.188 V | ss_hot_low_1.62 | 0.414 V |
| taps.mout1 | 0.400 V | tt_1.62 | 0.580 V |
| sinks.mref | 0.505 V | ss_hot_low_1.62 | 0.568 V |
| sinks.mout1 | 0.147 V | ss_hot_low_1.98 | 0.249 V |
| sinks.mout2 | 0.191 V | ff_cold_high_1.62 | 0.377 V |

Every device keeps at least 0.1 V at every point.

## Crossings of the dc and startup benches

`python3 -m clarm.study.bias_crossings` runs the real dc and startup benches on the block's schematic
where the specification's pairing of devices and resistors breaks, all at 1.62 V. It wrote
`clarm/analysis/data/bias_crossings.csv`, which names the netlist it ran by its SHA-256.

| Crossing | Devices | Resistors | Supply | Temperature | dvbe_ratio | line_reg_pct | idd_ua | settle_us, 1 us ramp | settle_us, 100 us ramp |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | ss | high | 1.62 V | -40 C | 2.1112 | 1.808 % | 138.32 uA | 4.865 us | 1.460 us |
| fast_hot | ff | low | 1.62 V | 125 C | 2.1441 | 1.271 % | 324.54 uA | 1.725 us | 1.697 us |
| fast_high_cold | ff | high | 1.62 V | -40 C | 2.1105 | 1.722 % | 138.70 uA | 3.623 us | 0.000 us |
| fast_high_hot | ff | high | 1.62 V | 125 C | 2.1338 | 1.016 % | 239.60 uA | 2.216 us | 0.000 us |
| slow_low_cold | ss | low | 1.62 V | -40 C | 2.1147 | 1.944 % | 186.43 uA | 3.709 us | 3.830 us |
| slow_low_hot | ss | low | 1.62 V | 125 C | 2.1456 | 1.567 % | 324.98 uA | 2.538 us | 3.898 us |

Every crossing meets the rows of dvbe_ratio, line_regulation, supply_current and startup.
