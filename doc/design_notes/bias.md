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
| bias supply current, ss_hot_low, sign-off | 312.882 uA | at most 500 uA | +187.118 | met |
| bias supply current, ss_hot_low, by the card | 406.980 uA | at most 500 uA | +93.020 | met |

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

Every device keeps at least 0.1 V at every point with the dc bench's loads.

With the mixer's own loads the IB_SOURCES sink, sinks.mout2, leaves saturation at 1.62 V, so
the outputs' line regulation fails its row at the three corners.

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

Every crossing meets the rows of dvbe_ratio, line_regulation, supply_current and startup
with the dc bench's loads.

With the mixer's own loads the IB_SOURCES sink, sinks.mout2, leaves saturation at 1.62 V, so
the outputs' line regulation fails its row at the three corners.

## Operating points of the dc bench

The dc bench finds each point by source stepping from 0 V and turns ngspice's transient fallback
off (`optran 0 0 1 0 0 0`), so a point that source stepping cannot reach stops the run and voids it.
Before the repair the fallback took the end of a 10 us transient from zero as the point. In a sign-off
run of that design with wire resistance (`--only spec`, patience 4, 1350 s on 2 cores) it fell back
at the tt corner and in samples 3, 5, 10, 20 and 35, which read line regulation up to 9.95 %.
Samples 4, 9 and 36, which fell back in the run that the repair's issue names, converged this time,
and that run's files were not kept, so why the lists differ was not found.

Each fallen-back point was rerun from the tool's own deck, which reproduced its files bit for bit.

| Run | Fallback at | Line regulation read | End of a 100 us supply ramp | Held from the fallback point |
| --- | --- | --- | --- | --- |
| sample 3 | 1.98 V | 9.676 % | 0.882 % | leaves it for the ramp's point |
| sample 5 | 1.98 V | 9.006 % | 1.160 % | leaves it for the ramp's point |
| sample 10 | corner and 1.80 V | 1.220 % | 1.212 % | leaves it for the ramp's point |
| sample 20 | 1.62 V | 1.219 % | 1.156 % | leaves it for the ramp's point |
| sample 35 | 1.98 V | 9.951 % | 0.894 % | leaves it for the ramp's point |
| tt corner | corner and 1.80 V | 1.014 % | 1.007 % | leaves it for the ramp's point |

The points are artefacts of the solver and not states that the circuit can hold. Every node voltage
of a fallback point lay within 0.27 mV of the true point. Started there with the supply held, every
current came within 0.1 % of the ramp's end in 0.4 ns and matched it to about 1e-9 after 100 us.
The supply's and the outputs' meters read the trapezoidal rule's ringing current of the fallback's
last step: in sample 3 the devices' currents add up to 199.88 uA against 144.81 uA on the supply's
meter, and a fallback ended one 100 ns step later read 254.96 uA. A converged sample, sample 1, stayed
within 0.003 mV of its point in the same hold test. With the fallback off, source stepping failed at
exactly these points, each time near 0.55 V of supply. The same study found no fallback at
ss_hot_low or ff_cold_high, and it did not ramp to all three supplies of the line sweep. Its
scripts ran on a checkout of the old design and are not in the repository.

The repaired design's sign-off with wire resistance reached every point by source stepping (the
README's bias sign-off gives its figures), and `tests/test_bias_dc_fallback.py` holds the bench's
refusal of a point that source stepping cannot reach on the real deck.
