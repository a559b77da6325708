# Mixer Gm-stage design notes

You read here which Gm stage the mixer uses and why. The stage is the PMOS
quasi pair of `sizing/mixer.yaml`, under the PTAT law. It is the only
candidate that brings the Gm stage's 1 MHz common-mode IM2 current under a
quarter of the plain Gilbert pair's at every corner, with at least 20 dB of
linear common-mode rejection at 920 MHz, a gain spread within 3 dB and the
whole mixer within 4 mA at ss_hot_low in sign-off and by the card.

Every figure on this page comes from one run of `make gm-study`
(`python3 -m clarm.analysis.gm_study --workers 7`, today
`python3 -m clarm.study.gm_study`) on the commit that added
the study, which wrote `clarm/analysis/data/gm_study.csv`. The run took
1892 s on seven cores. It ran 45 decks, one thread each. The hand column was then written
again by `python3 -m clarm.analysis.gm_study --hand-only`, which keeps the simulation column
and takes the hand model at the widths that the sizing file draws.

## Candidates

| Candidate | Stage | Devices of one side at tt and 27 C |
| --- | --- | --- |
| pmos | PMOS quasi device in common gate sourcing into the input device's node, PMOS follower of the opposite input on its source, NMOS sinks giving the quad its DC current | input 22 fingers of 0.75 um at 400 uA, quasi 70 fingers of 5 um at 349 uA, follower 42 fingers of 4.98 um at 560 uA, sink 199 uA |
| pmos_half | the pmos stage with 35 quasi fingers, every bias and replica kept, as the `quasi_pair_half` fault does | quasi 35 fingers of 5 um |
| nmos | NMOS quasi device in common gate sinking from the input device's node, NMOS follower of the opposite input on its source | input as pmos, quasi 30 fingers of 1 um at 400 uA, follower 30 fingers of 1 um at 560 uA, follower gate 1.08 V |
| gilbert | the plain pair at the pmos stage's differential transconductance of the hand model, at the same current density | input 44 fingers of 0.75 um at 800 uA, degeneration 50 ohm |

The nmos quasi device is sized by linear cancellation, g3 / (1 + g3 / gmf) = g1 / (1 + g1 Rs), at
the input device's current and with the follower at the pmos follower's gm/ID of 12. The
plain pair keeps the input device's gm/ID and takes twice its width and current and half its
degeneration. On the schematic its differential transconductance came out 5 % below the
pmos stage's at tt.

Each candidate runs under the PTAT law of the sizing file. Its current sources follow
T / 300.15 K over the resistor corner inside the deck, so the law holds in a deck that sweeps
temperature. Each uses `diff_pair` for its input pair and two `res_array` resistors of eight
parallel 5.73 um units for its degeneration (2.18 um long for 100 ohm, 1.04 um for 50 ohm;
the stage deck read 100.1 ohm). The mixer cell around it takes `switch_quad`, the
`res_array` loads and the `mim_array` baseband capacitors of `sizing/mixer.yaml`.

The study cell leaves these parts ideal: the bias references, sinks and sources, the tail
target of 0.5 V and the follower gate bias, the replica loops (an amplifier of gain 1000
clamped to the rails, behind a 1 ms low-pass), the replicas' degeneration, the 20 kohm
gate-bias resistors and the 2 pF couplings.

## Stage alone

Each drain is held at the tail target of 0.5 V through its own ammeter, so each path's
current is read alone. The transconductances are the differential output current over the
differential or single-ended RF at the pins. The common-mode IM2 current is the 1 MHz
tone of the two sides' mean current under the standard two-tone input (920 and 921 MHz,
-30 dBm a tone from the differential 50 ohm source). The noise is the differential output
current's with both 25 ohm sources in place.

| Figure | Candidate | tt | ss_hot_low | ff_cold_high |
| --- | --- | --- | --- | --- |
| linear common-mode rejection at 920 MHz | pmos | 23.5 dB | 21.8 dB | 25.6 dB |
| linear common-mode rejection at 920 MHz | pmos_half | 22.4 dB | 24.8 dB | 20.7 dB |
| linear common-mode rejection at 920 MHz | nmos | 26.4 dB | 25.0 dB | 27.5 dB |
| linear common-mode rejection at 920 MHz | gilbert | 0.0 dB | 0.0 dB | 0.0 dB |
| common-mode IM2 current at 1 MHz | pmos | 21.34 nA | 50.78 nA | 33.14 nA |
| common-mode IM2 current at 1 MHz | pmos_half | 266.72 nA | 231.96 nA | 290.81 nA |
| common-mode IM2 current at 1 MHz | nmos | 430.42 nA | 244.71 nA | 690.03 nA |
| common-mode IM2 current at 1 MHz | gilbert | 578.95 nA | 332.61 nA | 902.57 nA |
| differential transconductance | pmos | 5.164 mS | 4.551 mS | 5.940 mS |
| differential transconductance | pmos_half | 4.599 mS | 4.045 mS | 5.303 mS |
| differential transconductance | nmos | 5.173 mS | 4.505 mS | 6.024 mS |
| differential transconductance | gilbert | 4.892 mS | 4.246 mS | 5.730 mS |
| single-ended transconductance | pmos | 5.164 mS | 4.551 mS | 5.940 mS |
| single-ended transconductance | pmos_half | 4.599 mS | 4.045 mS | 5.303 mS |
| single-ended transconductance | nmos | 5.173 mS | 4.505 mS | 6.024 mS |
| single-ended transconductance | gilbert | 4.892 mS | 4.246 mS | 5.730 mS |
| IIP3 of the stage | pmos | 3.36 dBm | 5.36 dBm | 1.72 dBm |
| IIP3 of the stage | pmos_half | 5.32 dBm | 7.38 dBm | 3.49 dBm |
| IIP3 of the stage | nmos | 4.76 dBm | 7.19 dBm | 2.65 dBm |
| IIP3 of the stage | gilbert | 8.47 dBm | 10.04 dBm | 7.01 dBm |
| output noise current at 905 MHz | pmos | 15.19 pA/rtHz | 16.45 pA/rtHz | 14.79 pA/rtHz |
| output noise current at 905 MHz | pmos_half | 14.28 pA/rtHz | 15.46 pA/rtHz | 13.89 pA/rtHz |
| output noise current at 905 MHz | nmos | 17.06 pA/rtHz | 18.65 pA/rtHz | 16.36 pA/rtHz |
| output noise current at 905 MHz | gilbert | 15.79 pA/rtHz | 17.11 pA/rtHz | 15.28 pA/rtHz |
| output noise current at 925 MHz | pmos | 15.18 pA/rtHz | 16.44 pA/rtHz | 14.77 pA/rtHz |
| output noise current at 925 MHz | pmos_half | 14.26 pA/rtHz | 15.45 pA/rtHz | 13.87 pA/rtHz |
| output noise current at 925 MHz | nmos | 17.02 pA/rtHz | 18.63 pA/rtHz | 16.31 pA/rtHz |
| output noise current at 925 MHz | gilbert | 15.76 pA/rtHz | 17.10 pA/rtHz | 15.23 pA/rtHz |
| common-mode IM2 over the plain pair's | pmos | 0.037 | 0.153 | 0.037 |
| common-mode IM2 over the plain pair's | pmos_half | 0.461 | 0.697 | 0.322 |
| common-mode IM2 over the plain pair's | nmos | 0.743 | 0.736 | 0.765 |
| common-mode IM2 over the plain pair's | gilbert | 1.000 | 1.000 | 1.000 |

The pmos stage draws 3.8 % less output noise current than the plain pair at 5.6 % more
transconductance. Its IIP3 is 5.1 dB below the plain pair's, which runs twice its input
current.

## Mixer cell

The spread deck is `benches/spread.sp` with its post script. The two-tone deck is
`benches/twotone.sp` with the fixed offsets of the feasibility runs (3 mV on the LO_P
gates, 2 mV on the RF_P input gate, 1 % on the IF_P load). An IIP2 marked at least is
the floor's bound.

| Candidate | Corner | Least gain | Gain spread | Gain, offsets | IIP3, offsets | IIP2, fixed offsets |
| --- | --- | --- | --- | --- | --- | --- |
| pmos | tt | 7.05 dB | 0.42 dB | 7.42 dB | -3.14 dBm | 65.55 dBm |
| pmos | ss_hot_low | 7.34 dB | 0.25 dB | 7.37 dB | -2.31 dBm | at least 71.42 dBm |
| pmos | ff_cold_high | 6.42 dB | 0.67 dB | 7.14 dB | -2.69 dBm | 61.13 dBm |
| pmos_half | tt | not run | not run | 6.51 dB | 1.77 dBm | 59.29 dBm |
| pmos_half | ss_hot_low | not run | not run | 6.46 dB | 3.08 dBm | 59.07 dBm |
| pmos_half | ff_cold_high | not run | not run | 6.20 dB | 1.46 dBm | 60.03 dBm |
| nmos | tt | 5.74 dB | 2.02 dB | 7.31 dB | 4.15 dBm | 62.40 dBm |
| nmos | ss_hot_low | 6.12 dB | 1.75 dB | 6.06 dB | -0.90 dBm | 33.91 dBm |
| nmos | ff_cold_high | 5.07 dB | 2.59 dB | 7.70 dB | 2.54 dBm | 55.53 dBm |
| gilbert | tt | 5.26 dB | 2.25 dB | 6.95 dB | 6.40 dBm | 57.78 dBm |
| gilbert | ss_hot_low | 5.81 dB | 1.76 dB | 5.75 dB | -0.02 dBm | 35.41 dBm |
| gilbert | ff_cold_high | 4.15 dB | 3.22 dB | 7.43 dB | 5.54 dBm | 52.13 dBm |

| Candidate | Corner | 1v62_m40c | 1v80_m40c | 1v98_m40c | 1v62_27c | 1v80_27c | 1v98_27c | 1v62_125c | 1v80_125c | 1v98_125c |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pmos | tt | 7.38 | 7.43 | 7.47 | 7.33 | 7.38 | 7.43 | 7.05 | 7.10 | 7.15 |
| pmos | ss_hot_low | 7.50 | 7.55 | 7.59 | 7.50 | 7.55 | 7.59 | 7.34 | 7.39 | 7.43 |
| pmos | ff_cold_high | 6.99 | 7.05 | 7.09 | 6.90 | 6.96 | 7.02 | 6.42 | 6.48 | 6.52 |
| nmos | tt | 7.42 | 7.60 | 7.76 | 7.06 | 7.28 | 7.47 | 5.74 | 6.59 | 6.86 |
| nmos | ss_hot_low | 7.61 | 7.75 | 7.87 | 7.21 | 7.39 | 7.54 | 6.12 | 6.78 | 7.01 |
| nmos | ff_cold_high | 7.22 | 7.46 | 7.66 | 6.81 | 7.10 | 7.34 | 5.07 | 6.20 | 6.54 |
| gilbert | tt | 7.24 | 7.39 | 7.51 | 6.72 | 6.91 | 7.06 | 5.26 | 6.11 | 6.37 |
| gilbert | ss_hot_low | 7.36 | 7.47 | 7.57 | 6.88 | 7.03 | 7.15 | 5.81 | 6.36 | 6.56 |
| gilbert | ff_cold_high | 7.01 | 7.21 | 7.37 | 6.40 | 6.66 | 6.87 | 4.15 | 5.63 | 5.99 |

## Currents and headroom

The mixer current is the mixer cell's operating point at ss_hot_low, replicas included, with
the bias core (four branches of 10 uA under the law) and the sink and source mirror references
of the hand analysis added. By the card, the law's current follows the res_xhigh_po card's
temperature coefficient (design review DR15). The margin is each device's VDS above
2 ID / gm at ss, 1.62 V and -40 C with the drains at 0.5 V. The room is what node S leaves
its current source: VDD less node S for a PMOS stage, node S for an NMOS stage.

| Candidate | Input current, tt | Quasi current, tt | Mixer current, ss_hot_low, sign-off | By the card | Least margin at ss, 1.62 V, -40 C | Room for the node's source |
| --- | --- | --- | --- | --- | --- | --- |
| pmos | 399.7 uA | 349.1 uA | 2.952 mA | 3.832 mA | 0.305 V (input) | 0.423 V |
| pmos_half | 399.7 uA | 223.4 uA | 3.224 mA | 4.182 mA | 0.305 V (input) | 0.411 V |
| nmos | 399.7 uA | -399.7 uA | 3.370 mA | 4.364 mA | 0.183 V (quasi) | 0.184 V |
| gilbert | 800.4 uA | 0.0 uA | 1.870 mA | 2.398 mA | 0.305 V (input) | none |

## Choice

The pmos stage meets every row of the study at every corner.

| Row | pmos | nmos | gilbert |
| --- | --- | --- | --- |
| common-mode IM2 at most 0.25 of the plain pair's | 0.037 to 0.153, met | 0.736 to 0.765, missed | 1 by definition |
| linear common-mode rejection at least 20 dB | 21.8 to 25.6 dB, met | 25.0 to 27.5 dB, met | 0 dB, missed |
| gain spread at most 3 dB | 0.25 to 0.67 dB, met | 1.75 to 2.59 dB, met | 1.76 to 3.22 dB, missed at ff_cold_high |
| mixer current at ss_hot_low at most 4 mA | 2.952 mA, 3.832 mA by the card, met | 3.370 mA, 4.364 mA by the card, missed | 1.870 mA, 2.398 mA by the card, met |

The nmos stage cancels the linear common-mode current but not the square term, since its
quasi device sinks from the same node as the input device and both square terms add. Its
quad also carries the quasi current, which is why its current is higher.

## Half the quasi width

The pmos_half rows show what `quasi_pair_half` does. The common-mode IM2 current rises to
0.32 to 0.70 of the plain pair's, and the gain falls by 0.9 dB at tt. IIP2 with the fixed
offsets stays between 59.1 and 60.0 dBm, far above the 35 dBm row, because the switches then
set IIP2. So the fault does not break the IIP2 row at the fixed offsets. Whether it breaks the
40-sample `iip2_mc` row is left to the mixer's sign-off. The design is not weakened to make
the fault caught.

## Hand model against simulation, each path

The hand model (`clarm.study.gm_study.hand_paths`) fits the square term of each path of
side P on the device table, at the widths that the sizing file draws. It takes the input device
through its degeneration, and the quasi device driven at its source by the follower. The study reads each path's 1 MHz current against the
differential drive of its own gates. The net is a small difference of the two and is held
only as a bound (design review DR18).

| Corner | Input path, hand | Input path, simulation | Quasi path, hand | Quasi path, simulation | Net, simulation |
| --- | --- | --- | --- | --- | --- |
| tt | 0.978 mA/V2 | 0.705 mA/V2 | -0.947 mA/V2 | -0.825 mA/V2 | -0.120 mA/V2 |
| ss_hot_low | 0.737 mA/V2 | 0.393 mA/V2 | -0.652 mA/V2 | -0.567 mA/V2 | -0.174 mA/V2 |
| ff_cold_high | 1.143 mA/V2 | 1.107 mA/V2 | -1.363 mA/V2 | -1.129 mA/V2 | -0.021 mA/V2 |

The quasi path agrees within 15 to 21 %, with its sign. The input path is within 3.3 % at
ff_cold_high but 39 % off at tt and 87 % off at ss_hot_low, which misses the 30 % of the
comparison. `tests/test_gm_study.py::test_each_path_matches_its_simulation` holds it, and
`signoff/pending` lists it as `clarm:miss:test_path_square_terms`. A DC sweep of one
degenerated input device at 400 uA, tt and 27 C, with the kit's models, read 0.80 mA/V2 for
5 um fingers and 0.70 mA/V2 for 0.75 um fingers, against 0.98 mA/V2 from the hand's
solution on the table's 5 um curve. That sweep ran once outside the repository. The hand
model leaves out the body effect of the degenerated source, which the device table does not
hold, and the table is taken at 5 um fingers while the input device uses 0.75 um. The ss_hot_low gap was not analysed further.

## Primitives of the new devices

| Device | Primitive it needs |
| --- | --- |
| input pair | `diff_pair` in its common-source form, as now |
| degeneration | `res_array`, two resistors of eight parallel units of 5.73 um by 2.18 um |
| quasi pair | `diff_pair` in its common-gate form drawn in pfet_01v8 with its n-well ring, each device's n-well on its own source node S. The template holds only the nfet form yet |
| followers | a pfet pair with gates on opposite RF inputs and drains on VSS, each n-well on its own node S, in the same well as its quasi device |
| sinks and node sources | `cascode_mirror` in its n and p forms (`mixer_sinks`, `mixer_sources`) |

## What was not run

- No mismatch sample was run. The IIP2 figures are at the fixed offsets only.
- The mixer cell's noise was not run, only the stage's output noise current.
- The follower that predistorts the quasi device's drive, which the architecture names as a
  second way to cancel the square term, was not built, since the pmos stage meets every row.
- The nmos and gilbert candidates ran under the PTAT law only. A constant-gm loop was not
  built.
