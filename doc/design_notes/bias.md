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

No margins for this design: clarm/analysis/data/bias_margins.csv belongs to another bias netlist; run python3 -m clarm.study.bias_margins.

## Crossings of the dc and startup benches

`python3 -m clarm.study.bias_crossings` runs the real dc and startup benches on the block's schematic
where the specification's pairing of devices and resistors breaks, all at 1.62 V. It wrote
`clarm/analysis/data/bias_crossings.csv`, which names the netlist it ran by its SHA-256.

No crossing figures for this design: clarm/analysis/data/bias_crossings.csv belongs to another bias netlist; run python3 -m clarm.study.bias_crossings.
