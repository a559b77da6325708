"""Sizing files and design notes written by the hand analysis."""


import yaml

from clarm import results
from clarm.analysis import budgets, design
from clarm.layout.bias_devices import layout_declarations
from clarm.netlist.render import render_block
from clarm.sizing import check_cell

HEADER = "# Written by python3 -m clarm.analysis from clarm/analysis/data/devices.csv; do not edit.\n"
NOTE_HEADER = "<!-- Written by python3 -m clarm.analysis; do not edit. -->\n"


def micrometres(value):
    """A size rounded to the 10 nm that keeps every centroid on the 5 nm grid."""
    return round(round(value * 100) / 100, 2)


def replica(model, length, finger, fingers, device_fingers):
    """A replica of fingers of the device's own finger, with its share of the device's width.

    A replica drawn as one wide finger carries another current density than
    the device's fingers at the same bias, since narrow and wide fingers
    differ in threshold, so the replica repeats the device's finger.
    """
    return {"model": model, "length": length, "finger_width": finger, "fingers": fingers,
            "share": round(fingers / device_fingers, 6)}


def mixer_sizing(mixer):
    """The mixer's sizing file as a mapping.

    Each replica repeats its device's finger and carries a bias output, so
    the finger counts follow the shares: the input pair has INPUT_SHARE
    fingers a side for its one-finger replica, the quasi device one finger
    for each IB_QUASI of its current, and the follower two fingers for each
    share of the current that the follower replica carries.
    """
    sizes, currents = mixer.sizes, mixer.currents
    unit = design.BIAS_CURRENT
    outputs = design.BIAS_OUTPUTS
    input_count = design.INPUT_SHARE // 2
    input_finger = micrometres(sizes.input_width / design.INPUT_SHARE)
    switch_finger, switch_count = design.fingers(mixer.switch_width, finger_widths=(design.SWITCH_FINGER,), islands=4)
    quasi_count = round(currents.quasi / (outputs["quasi"] * unit))
    follower_replica = (outputs["sources"] - outputs["quasi"]) * unit
    follower_count = round(design.FOLLOWER_REPLICA_FINGERS * currents.follower / follower_replica)
    quad = {"pair_1": [{"gate": "LO_P", "source": "TAIL_P"}, {"gate": "LO_N", "source": "TAIL_P"}],
            "pair_2": [{"gate": "LO_N", "source": "TAIL_N"}, {"gate": "LO_P", "source": "TAIL_N"}],
            "switches": [{"gate": "LO_P", "source": "TAIL_P"}, {"gate": "LO_N", "source": "TAIL_P"},
                         {"gate": "LO_N", "source": "TAIL_N"}, {"gate": "LO_P", "source": "TAIL_N"}]}
    cells = {
        "mixer_input_pair": {"primitive": "diff_pair", "common": "source", "finger_width": input_finger,
                             "length": sizes.input_length, "fingers": input_count,
                             "groups": {"pair": [{"gate": "GA"}, {"gate": "GB"}]}},
        "mixer_degeneration": {"primitive": "res_array", "unit_width": design.DEGENERATION_UNIT[0],
                               "unit_length": design.DEGENERATION_UNIT[1], "resistors": 2,
                               "units": design.DEGENERATION_UNITS, "connection": "parallel",
                               "groups": {"pair": [{"plus": "R1_A", "minus": "R1_B"},
                                                   {"plus": "R2_A", "minus": "R2_B"}]}},
        "mixer_switches": {"primitive": "switch_quad", "finger_width": switch_finger,
                           "length": mixer.switch_length, "fingers": switch_count, "groups": quad},
        "mixer_loads": {"primitive": "res_array", "unit_width": design.LOAD_UNIT[0],
                        "unit_length": design.LOAD_UNIT[1], "resistors": 2, "units": design.LOAD_UNITS,
                        "connection": "parallel",
                        "groups": {"pair": [{"plus": "R1_A", "minus": "R1_B"}, {"plus": "R2_A", "minus": "R2_B"}]}},
        "mixer_baseband": {"primitive": "mim_array", "unit_side": 10.0, "array_side": 4, "capacitors": 2,
                           "groups": {"pair": [{"top": "C1_TOP"}, {"top": "C2_TOP"}]}},
        "mixer_sinks": plain_mirror("n", *budgets.SINK_FINGER, budgets.SINK_REFERENCE_FINGERS,
                                    [design.SINK_RATIO, design.SINK_RATIO]),
        "mixer_sources": plain_mirror("p", *budgets.SOURCE_FINGER, 2, [design.MIRROR_RATIO, design.MIRROR_RATIO, 1]),
    }
    devices = {
        "quasi_pair": {"model": "sky130_fd_pr__pfet_01v8", "length": sizes.quasi_length, "per_side": 1,
                       "finger_width": micrometres(sizes.quasi_width / quasi_count), "fingers": quasi_count,
                       "groups": {"pair": [{"source": "SQ_P"}, {"source": "SQ_N"}]}},
        "followers": {"model": "sky130_fd_pr__pfet_01v8", "length": sizes.follower_length, "per_side": 1,
                      "finger_width": micrometres(sizes.follower_width / follower_count), "fingers": follower_count,
                      "groups": {"pair": [{"gate": "RFB_P"}, {"gate": "RFB_N"}]}},
    }
    return {
        "kit": "sky130A",
        "block": "mixer",
        "blocks": ["bias"],
        "law": mixer.law,
        "cells": cells,
        "devices": devices,
        "replicas": {
            "input": {**replica("sky130_fd_pr__nfet_01v8", sizes.input_length, input_finger, 1,
                                design.INPUT_SHARE),
                      "degeneration_ohm": round(sizes.degeneration * design.INPUT_SHARE, 1)},
            "quasi": replica("sky130_fd_pr__pfet_01v8", sizes.quasi_length, devices["quasi_pair"]["finger_width"],
                             1, quasi_count),
            "follower": replica("sky130_fd_pr__pfet_01v8", sizes.follower_length,
                                devices["followers"]["finger_width"], design.FOLLOWER_REPLICA_FINGERS,
                                follower_count),
            "switch": replica("sky130_fd_pr__nfet_01v8", mixer.switch_length, switch_finger, 1, 4 * switch_count),
            "cascode": replica("sky130_fd_pr__nfet_01v8", mixer.switch_length, switch_finger,
                               design.CASCODE_FINGERS, 4 * switch_count),
        },
        "bias_v": {"tail_target": mixer.tail_target, "follower_gate": mixer.follower_gate},
        "resistors_ohm": {"degeneration": sizes.degeneration, "load": mixer.load_ohm,
                          "gate_bias": design.GATE_BIAS_OHM,
                          "tail_string": round(mixer.tail_target / (outputs["switch"] * unit), 1),
                          "follower_tap": round(mixer.follower_gate / (outputs["switch"] * unit), 1)},
        "capacitors_pf": {"rf_coupling": design.COUPLING_PF, "lo_coupling": design.COUPLING_PF,
                          "baseband": 1.78},
        "quasi_loop": design.QUASI_LOOP,
        "resistor_units": {"gate_bias": list(design.GATE_BIAS_UNIT), "tail_string": list(design.TAIL_STRING_UNIT),
                           "quasi_sense": list(design.QUASI_SENSE_UNIT)},
        "mim_sides_um": design.MIM_SIDES,
        "outputs_ua": {name: round(ratio * 1e6 * unit, 1) for name, ratio in outputs.items()},
        "currents_ua": {"input": round(1e6 * currents.input, 1), "quasi": round(1e6 * currents.quasi, 1),
                        "follower": round(1e6 * currents.follower, 1), "sink": round(1e6 * currents.sink, 1),
                        "tail": round(1e6 * currents.tail, 1), "bias_branch": round(1e6 * mixer.bias_current, 1)},
        "widths_um": {"input": micrometres(sizes.input_width), "quasi": micrometres(sizes.quasi_width),
                      "follower": micrometres(sizes.follower_width), "switch": mixer.switch_width},
    }


def plain_mirror(polarity, finger_width, length, fingers, ratios):
    """A plain mirror of the mixer from a bias output to both sides, with its matched group."""
    drains = ["DREF"] + [f"D{index}" for index in range(1, len(ratios) + 1)]
    return {"primitive": "mirror", "polarity": polarity, "finger_width": finger_width, "length": length,
            "fingers": fingers, "ratios": list(ratios),
            "groups": {"mirror": [{"gate": "G", "drain": drain} for drain in drains]}}


# Draw the pfet mirrors on the sources' gate G in fingers of 4 um by 2 um.
# Against 2 um by 1 um this keeps W/L and VSG and quadruples the area, which
# halved the spread of dvbe_ratio over 40 mismatch samples, since the ratio
# of the two core branches' currents sets delta-VBE
SOURCE_FINGER = (4.0, 2.0)

# Draw the plain nfet sinks in fingers of 4 um by 4 um. Without a cascode
# their output resistance comes from the length alone, and IB_SOURCES sits
# under a pfet diode, which leaves no room for a cascode at 1.62 V
SINK_FINGER = (4.0, 8.0)


def bias_sizing(mixer, bias_figures):
    """The bias block's sizing file as a mapping."""
    return {
        "kit": "sky130A",
        "block": "bias",
        "law": mixer.law,
        "cells": {
            "bias_pnp": {"primitive": "pnp_array", "dummy_rings": 1, "unit_gap": 1.5,
                         "groups": {"ratio": [{"emitter": "E1"}, {"emitter": "E8"}]}},
            "bias_resistor": resistor_pair(2),
            "bias_lift": resistor_pair(4),
            "bias_sources": mirror("p", [1, 2], *SOURCE_FINGER),
            "bias_outputs": mirror("p", [1, 1], *SOURCE_FINGER, fingers=8),
            "bias_taps": mirror("p", [6], *SOURCE_FINGER, cascoded=False),
            "bias_sinks": mirror("n", [1, 6], *SINK_FINGER, fingers=4, cascoded=False),
        },
        "devices": bias_devices(),
        "layout": layout_declarations(),
        "resistors_ohm": {"ptat": round(bias_figures["resistor"], 1)},
        "currents_ua": {"branch": round(1e6 * design.BIAS_CURRENT, 1)},
        "outputs_ua": {name: round(ratio * 1e6 * design.BIAS_CURRENT, 1) for name, ratio in design.BIAS_OUTPUTS.items()},
    }


def mirror(polarity, ratios, finger_width, length, fingers=4, cascoded=True):
    """A cascoded or plain mirror cell of the bias with its matched groups."""
    drains = ["DREF"] + [f"D{index}" for index in range(1, len(ratios) + 1)]
    groups = {"mirror": [{"gate": "G", "drain": drain} for drain in drains]}
    if cascoded:
        groups["cascode"] = [{"gate": "GC", "source": drain} for drain in drains]
    return {"primitive": "cascode_mirror" if cascoded else "mirror", "polarity": polarity,
            "finger_width": finger_width, "length": length, "fingers": fingers, "ratios": list(ratios),
            "groups": groups}


def resistor_pair(units):
    """A matched pair of res_xhigh_po resistors of the bias, units of 5.73 um by 7.65 um in series."""
    return {"primitive": "res_array", "unit_width": 5.73, "unit_length": 7.65, "resistors": 2, "units": units,
            "connection": "series",
            "groups": {"pair": [{"plus": "R1_A", "minus": "R1_B"}, {"plus": "R2_A", "minus": "R2_B"}]}}


def bias_devices():
    """Kit devices of the bias's amplifier and start-up, W and L in um.

    Each transistor is drawn as islands of fingers of finger_width, two
    islands for a member of a matched pair and one for a single device. The
    gate diode is one unit of the sources, so it carries the branch current
    and keeps the pole of their gate G at about 5 MHz, well above the loop's
    unity gain (python3 -m clarm.study.bias_loop).
    """
    def part(model, width, length, finger_width, fingers, islands):
        if abs(finger_width * fingers * islands - width) > 1e-9:
            raise ValueError(f"{model}: {islands} islands of {fingers} fingers of {finger_width} um are not {width} um")
        return {"model": model, "width": width, "length": length, "finger_width": finger_width,
                "fingers": fingers, "islands": islands}
    return {
        "input_pair": part("nfet_01v8_lvt", 64.0, 2.0, 4.0, 8, 2), "load": part("pfet_01v8_lvt", 8.0, 2.0, 2.0, 2, 2),
        "tail": part("nfet_01v8", 32.0, 1.0, 2.0, 8, 2), "stage": part("pfet_01v8_lvt", 4.0, 2.0, 2.0, 2, 1),
        "stage_mirror": part("nfet_01v8", 4.0, 1.0, 2.0, 1, 2), "gate_diode": part("pfet_01v8", 16.0, 2.0, 4.0, 4, 1),
        "compensation": {"model": "cap_mim_m3_1", "side": design.BIAS_COMPENSATION_SIDE},
        "start_pull": part("pfet_01v8", 0.42, 8.0, 0.42, 1, 1), "start_sense": part("nfet_01v8", 8.0, 1.0, 2.0, 4, 1),
        "start": part("nfet_01v8", 0.42, 1.0, 0.42, 1, 1),
    }


def table_lines(found):
    return ["| Budget | Figure | Row | Margin | Verdict |", "| --- | --- | --- | --- | --- |"] + [b.row() for b in found]


def mixer_note(mixer, figures, found):
    sizes, currents = mixer.sizes, mixer.currents
    lines = [NOTE_HEADER, "# Mixer design notes", "",
             "You read here the hand analysis of the mixer. `python3 -m clarm.analysis` sizes the Gm stage at tt",
             "and 27 C on the device table, follows the PTAT law to every corner, and writes this page. The",
             "model solves the operating point with each device on its table curve at its own drain voltage,",
             "under the bias scheme of `clarm/analysis/operating.py`: each 1:16 replica has its drain at the",
             "voltage of the device it copies, and a loop drives its gate. The tail node sits near",
             f"{mixer.tail_target:g} V and the follower gates at {mixer.follower_gate:g} V at 27 C, both PTAT, from IB_SWITCH",
             "of the bias block through a res_xhigh_po string.",
             "The model takes the sinks and sources as ideal current sources and the switching as a square",
             "wave, and it leaves out capacitance, body effect and the switches' own distortion. The schematic",
             "run at the end of this page holds every figure.", "",
             "## Design at tt and 27 C", "",
             "| Device | Width | Length | Current |", "| --- | --- | --- | --- |",
             f"| input nfet_01v8 | {sizes.input_width:.2f} um | {sizes.input_length} um | {1e6 * currents.input:.0f} uA |",
             f"| quasi pfet_01v8 | {sizes.quasi_width:.2f} um | {sizes.quasi_length} um | {1e6 * currents.quasi:.0f} uA |",
             f"| follower pfet_01v8 | {sizes.follower_width:.2f} um | {sizes.follower_length} um | {1e6 * currents.follower:.0f} uA |",
             f"| sink | | | {1e6 * currents.sink:.0f} uA |",
             f"| quad tail | {mixer.switch_width:.0f} um switches | {mixer.switch_length} um | {1e6 * currents.tail:.0f} uA |",
             "", f"Degeneration {sizes.degeneration:.0f} ohm, loads {mixer.load_ohm:.1f} ohm. The quasi current and width",
             "cancel the linear common-mode term and leave the least square term that the table allows.", "",
             "## Budgets", ""] + table_lines(found)
    lines += ["", "## Gain grid, sign-off", "",
              "The law sets the currents, and the supply moves the operating point through the switches' drains.",
              "Every row is the hand model's. The template's schematic fails the 6 dB gain row at ff and 125 C,",
              "at both 1.62 V and 1.98 V, where the quasi devices leave saturation, and `make sizing-check` does",
              "not run that point.", "",
              "| Section | Temperature | Supply | Gain | IIP3 | Square term over a plain Gilbert's | Supply current |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for section, points in figures["grid"].items():
        for point in points:
            lines.append(f"| {section} | {point.temperature:g} C | {point.supply:g} V | {point.gain_db:.2f} dB "
                         f"| {point.iip3_dbm:.2f} dBm | {point.square_ratio:.3f} | {point.current_ma:.3f} mA |")
    lines += ["", "## Supply current at the corners", "", "| Corner | Sign-off | By the card |", "| --- | --- | --- |"]
    for corner in budgets.CORNERS:
        lines.append(f"| {corner} | {figures['currents'][(corner, False)]:.3f} mA | {figures['currents'][(corner, True)]:.3f} mA |")
    lines += ["", f"At low resistance and 125 C, where the PTAT current is highest, the card gives {figures['highest_current']:.3f} mA."]
    lines += ["", f"## IIP2, worst of {budgets.SAMPLES} mismatch samples (seed {budgets.SEED})", "",
              "The leakage model of eq. 2 and 3 takes the switch offsets, the load mismatch and each tail's",
              "square term. It leaves out the switches' own second-order products, which the architecture puts",
              "near 59 dBm, so these figures are upper bounds. Half the quasi width stays far above 35 dBm, so",
              "the `quasi_pair_half` fault is not expected to break the row (design review DR7).", "",
              "| Corner | Clean design | Half the quasi width |", "| --- | --- | --- |"]
    for corner in budgets.CORNERS:
        lines.append(f"| {corner} | {figures['iip2'][(corner, 1.0)]:.1f} dBm | {figures['iip2'][(corner, 0.5)]:.1f} dBm |")
    fixed = ", ".join(f"{figures['iip2_fixed'][corner]:.1f}" for corner in budgets.CORNERS)
    lines += ["", "With the fixed offsets of the feasibility runs (3 mV on the LO_P gates, one switch of each pair,",
              "2 mV on the RF_P input gate and 1 % on the IF_P load) the same model gives",
              f"{fixed} dBm at tt, ss_hot_low and ff_cold_high. It also leaves out the switches' own products."]
    lines += schematic_section(figures) + loop_section(mixer)
    return "\n".join(lines)


def loop_section(mixer):
    """The loop gains of the mixer's bias loops, from the committed run on this sizing's template."""
    lines = ["## Loops of the bias scheme", "",
             f"`{results.MIXER_LOOPS_GENERATOR}` breaks each bias loop of the template with Tian's probe, the",
             "input loop at the input gate bias B1 and the quasi loop at the quasi gates BQ, and runs both AC",
             "injections at the operating point with the LO at rest. It wrote `clarm/analysis/data/mixer_loops.csv`,",
             "which names the rendered netlist by its SHA-256.", ""]
    document = mixer_sizing(mixer)
    try:
        cells = {cell: check_cell(cell, entry) for cell, entry in document["cells"].items()}
        found = results.read_mixer_loops(render_block(document, cells))
    except results.CheckError as error:
        return lines + [f"No loop figures for this design: {error}.", ""]
    lines += results.mixer_loop_table(found) + [""]
    missed = results.mixer_loop_misses(found)
    if missed:
        lines += [f"MISSED: the {loop} loop keeps {value:.1f} deg at {corner}." for loop, corner, value in missed]
    else:
        lines += [f"Every loop keeps at least {results.MIXER_LOOP_MINIMUM_DEG:g} degrees at every corner."]
    return lines + [""]


# The step comparison of the two-tone bench, from python3 -m clarm.study.schematic --corners tt --step 20p
# and --step 40p on the template of the commit that moved the benches to 40 ps
STEP_COMPARISON = [
    "| Maximum step | Gain | IIP3 | Core time of the clean run |", "| --- | --- | --- | --- |",
    "| 20 ps | 6.934 dB | -4.044 dBm | 391.8 s |", "| 40 ps | 6.956 dB | -3.986 dBm | 209.5 s |"]


def schematic_section(figures):
    """The schematic run of the same design beside the hand's figures."""
    lines = ["", "## Schematic run of this design", ""]
    if figures["schematic"] is None:
        return lines + [f"No schematic run of this sizing file is committed: {figures['schematic_missing']}.", ""]
    found = figures["schematic"]["results"]
    lines += ["`make sizing-check` (`python3 -m clarm.study.schematic`) renders the mixer's template",
              "`templates/mixer.spice.j2` from this sizing file, bias block included, and runs its operating point",
              "and the real `twotone` bench at each corner, clean and with the fixed offsets, every loop and",
              "mirror live. It wrote `clarm/analysis/data/schematic.csv`, which names the sizing file it ran by its",
              "SHA-256. The branch currents are those of the P side, through ammeters that the check inserts.", ""]
    lines += results.schematic_table(found, list(budgets.CORNERS))
    floors = [found[(corner, "floor_dbc")][1] for corner in budgets.CORNERS]
    lines += ["", "An IIP2 marked at least is the bound that the floor allows, where the 1 MHz tone lay within",
              f"10 dB of the floor. The floor of the clean runs lay at {min(floors):.1f} to {max(floors):.1f} dBc,",
              "where the study cell with ideal biases read about -108 dBc. In the clean tt run of the commit",
              "that added the template the IF output's bins fell from -73 dBc at 0 to 3 MHz to -88 dBc at 19 MHz,",
              "the spectrum of a drift: the bias loops settle inside the window after the LO starts. So IIP2",
              "reads only as the floor's bound, which `signoff/pending` lists."]
    tails = ", ".join(f"{found[(corner, 'tail_v')][1]:.3f}" for corner in budgets.CORNERS)
    supplies = ", ".join(f"{found[(corner, 'supply_ma')][1]:.3f}" for corner in budgets.CORNERS)
    lines += ["", f"The tail node sat at {tails} V, and the whole mixer drew {supplies} mA, bias included.",
              f"The clean tt two-tone run took {figures['schematic']['core_seconds']:.1f} s of one core with `.options klu`",
              "at the benches' 40 ps maximum step, six runs side by side. The two steps gave at tt, in runs",
              "of `--corners tt --step 20p` and `--step 40p` side by side:", ""] + STEP_COMPARISON
    lines += ["", "The mixer holds these kit device instances, fingers and dummies counted:", "",
              "| Part | Instances |", "| --- | --- |"]
    lines += [f"| {figure.removeprefix('instances_').replace('_', ' ')} | {value[1]:.0f} |"
              for (corner, figure), value in found.items() if corner == "all" and figure.startswith("instances_")]
    lines += [f"| whole mixer | {figures['schematic']['instances']} |", "",
              "The check does not run the gain spread over the 3 x 3 grid, the common-mode square term, the",
              "saturation margins or the loops' phase margins, so those stand on the hand model alone or are not",
              "run yet.", ""]
    return lines


def bias_note(mixer, bias_figures, bias_found):
    lines = [NOTE_HEADER, "# Bias design notes", "",
             "You read here the hand analysis of the bias block, which `python3 -m clarm.analysis` writes. The",
             f"PTAT core runs {1e6 * design.BIAS_CURRENT:.0f} uA a branch at 27 C through a res_xhigh_po resistor of",
             f"{bias_figures['resistor']:.0f} ohm, delta-VBE of a 1:8 pair of 3.40 um PNP units over the current. The law",
             "is PTAT because the mixer's gain then follows the loads and the degeneration, which the bias",
             "current sets together, and the spread stays inside the row; a constant current loses gain at",
             "the hot corner, and a constant-gm loop draws more by the card (design review DR15).", "",
             "## Budgets", ""] + table_lines(bias_found)
    lines += ["", "The pfet sources of 16 um and 2 um, taken at their W/L of 8 on the device table's 1 um curve,",
              f"need {bias_figures['source_vsg']:.3f} V of VSG and",
              f"{bias_figures['source_saturation']:.3f} V to stay saturated at ss and -40 C. VEB is the kit test's at tt",
              "and 10 uA, 0.851 V at -40 C. The lift pair adds twice delta-VBE above each branch top,",
              f"{bias_figures['lift']:.3f} V at -40 C, so the amplifier's input pair must work from",
              f"{bias_figures['input_low']:.3f} V (125 C) to {bias_figures['input_high']:.3f} V (-40 C).", ""]
    document = bias_sizing(mixer, bias_figures)
    return "\n".join(lines + margin_lines(document) + crossing_lines(document) + FALLBACK_LINES)


# What the dc bench's fallen-back points were, from a study outside CI on the design before the repair
FALLBACK_LINES = [
    "## Operating points of the dc bench", "",
    "The dc bench finds each point by source stepping from 0 V and turns ngspice's transient fallback",
    "off (`optran 0 0 1 0 0 0`), so a point that source stepping cannot reach stops the run and voids it.",
    "Before the repair the fallback took the end of a 10 us transient from zero as the point. In a sign-off",
    "run of that design with wire resistance (`--only spec`, patience 4, 1350 s on 2 cores) it fell back",
    "at the tt corner and in samples 3, 5, 10, 20 and 35, which read line regulation up to 9.95 %.",
    "Samples 4, 9 and 36, which fell back in the run that the repair's issue names, converged this time,",
    "and that run's files were not kept, so why the lists differ was not found.", "",
    "Each fallen-back point was rerun from the tool's own deck, which reproduced its files bit for bit.",
    "",
    "| Run | Fallback at | Line regulation read | End of a 100 us supply ramp | Held from the fallback point |",
    "| --- | --- | --- | --- | --- |",
    "| sample 3 | 1.98 V | 9.676 % | 0.882 % | leaves it for the ramp's point |",
    "| sample 5 | 1.98 V | 9.006 % | 1.160 % | leaves it for the ramp's point |",
    "| sample 10 | corner and 1.80 V | 1.220 % | 1.212 % | leaves it for the ramp's point |",
    "| sample 20 | 1.62 V | 1.219 % | 1.156 % | leaves it for the ramp's point |",
    "| sample 35 | 1.98 V | 9.951 % | 0.894 % | leaves it for the ramp's point |",
    "| tt corner | corner and 1.80 V | 1.014 % | 1.007 % | leaves it for the ramp's point |", "",
    "The points are artefacts of the solver and not states that the circuit can hold. Every node voltage",
    "of a fallback point lay within 0.27 mV of the true point. Started there with the supply held, every",
    "current came within 0.1 % of the ramp's end in 0.4 ns and matched it to about 1e-9 after 100 us.",
    "The supply's and the outputs' meters read the trapezoidal rule's ringing current of the fallback's",
    "last step: in sample 3 the devices' currents add up to 199.88 uA against 144.81 uA on the supply's",
    "meter, and a fallback ended one 100 ns step later read 254.96 uA. A converged sample, sample 1, stayed",
    "within 0.003 mV of its point in the same hold test. With the fallback off, source stepping failed at",
    "exactly these points, each time near 0.55 V of supply. The same study found no fallback at",
    "ss_hot_low or ff_cold_high, and it did not ramp to all three supplies of the line sweep. Its",
    "scripts ran on a checkout of the old design and are not in the repository.", "",
    "The repaired design's sign-off with wire resistance reached every point by source stepping (the",
    "README's bias sign-off gives its figures), and `tests/test_bias_dc_fallback.py` holds the bench's",
    "refusal of a point that source stepping cannot reach on the real deck.", "",
]


# The bias in the mixer's own loads, which the dc bench does not give it (README, bias sign-off)
MIXER_LOADS = ["With the mixer's own loads the IB_SOURCES sink, sinks.mout2, leaves saturation at 1.62 V, so",
               "the outputs' line regulation fails its row at the three corners."]


def margin_lines(document):
    """The saturation margins section of the bias's notes, from the committed run of this sizing."""
    lines = ["## Saturation margins", "",
             f"`{results.MARGINS_GENERATOR}` runs the operating point of the block's schematic with the dc",
             "bench's loads at the three corners and at 1.62, 1.80 and 1.98 V. For one finger of each",
             "transistor that the block means to be saturated it reads VDS and VDSAT of the kit's model, and",
             f"the margin VDS - VDSAT must be at least {results.MARGIN_MINIMUM} V at all nine points. The start-up",
             "devices are switches and are left out. It wrote `clarm/analysis/data/bias_margins.csv`, which",
             "names the netlist it ran by its SHA-256.", ""]
    try:
        text = render_block(document, document["cells"])
        found = results.read_margins(text)
        labels = [label for label, _ in results.saturated_devices(text)]
    except results.CheckError as error:
        return lines + [f"No margins for this design: {error}.", ""]
    lines += results.margin_table(found, labels) + [""]
    missed = results.margin_misses(found)
    if missed:
        lines += [f"MISSED: {label} keeps {value:.3f} V at {point}." for label, point, value in missed] + [""]
    else:
        lines += [f"Every device keeps at least {results.MARGIN_MINIMUM} V at every point with the dc bench's loads.", ""]
    return lines + MIXER_LOADS + [""]


def crossing_lines(document):
    """The crossings section of the bias's notes, from the committed runs of this sizing."""
    lines = ["## Crossings of the dc and startup benches", "",
             f"`{results.CROSSINGS_GENERATOR}` runs the real dc and startup benches on the block's schematic",
             "where the specification's pairing of devices and resistors breaks, all at 1.62 V. It wrote",
             "`clarm/analysis/data/bias_crossings.csv`, which names the netlist it ran by its SHA-256.", ""]
    try:
        found = results.read_crossings(render_block(document, document["cells"]))
        bounds = results.bias_limits()
    except results.CheckError as error:
        return lines + [f"No crossing figures for this design: {error}.", ""]
    lines += results.crossing_table(found) + [""]
    missed = results.crossing_misses(found, bounds)
    if missed:
        lines += [f"MISSED: {figure} {value:.4g} at {name}." for name, figure, value in missed] + [""]
    else:
        lines += ["Every crossing meets the rows of dvbe_ratio, line_regulation, supply_current and startup",
                  "with the dc bench's loads.", ""]
    return lines + MIXER_LOADS + [""]


def mixer_sizing_text(mixer):
    """The text of the mixer's sizing file."""
    return HEADER + yaml.safe_dump(mixer_sizing(mixer), sort_keys=False)


def write_all(out, mixer, figures, found, bias_figures, bias_found):
    """Write both sizing files and both design notes under out."""
    (out / "sizing").mkdir(parents=True, exist_ok=True)
    (out / "doc" / "design_notes").mkdir(parents=True, exist_ok=True)
    (out / "sizing" / "mixer.yaml").write_text(mixer_sizing_text(mixer))
    (out / "sizing" / "bias.yaml").write_text(HEADER + yaml.safe_dump(bias_sizing(mixer, bias_figures),
                                                                      sort_keys=False))
    (out / "doc" / "design_notes" / "mixer.md").write_text(mixer_note(mixer, figures, found))
    (out / "doc" / "design_notes" / "bias.md").write_text(bias_note(mixer, bias_figures, bias_found))
