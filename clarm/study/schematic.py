"""Schematic check of the hand analysis.

    python3 -m clarm.study.schematic [--table clarm/analysis/data/devices.csv] [--runs build/sizing_check]

The check netlists the sized mixer core as one cell `mixer` with the ports
of the mixer block: the input pair, the switching quad, the loads and the
baseband capacitors from the primitives' templates, and the quasi devices
and followers as kit pfets, each finger its own instance. It biases them as
the hand model prescribes, and runs two decks at tt, ss_hot_low and
ff_cold_high: a DC operating point that reads every branch current, and the
real two-tone bench benches/twotone.sp with its post script clarm.measure.
It prints each figure of the hand analysis beside the schematic's.

What the study cell leaves ideal, since those parts have no primitive or
no block yet:

| Part | In the study cell |
| --- | --- |
| bias block | ideal current references that follow the law's sign-off form, the tail target and the follower gate bias as ideal sources, and each replica loop as an amplifier of gain 1000 |
| sinks and the sources of the follower nodes | ideal current sources, as the hand model has them |
| degeneration, gate-bias resistors, coupling capacitors | ideal R and C |
| quasi devices and followers | kit pfets, n-well on their shared source node |

The replicas follow the bias scheme of clarm.analysis.operating. A
diode-connected 1:16 switch replica on the tail target gives the LO bias.
The 1:16 input replica carries its share of the input current into a node
that a loop holds at the tail target by driving the input gates. A follower
replica with its gate on the follower bias and a quasi replica share a node
fed with their share of the two currents, and a loop drives the quasi gates
until the quasi replica's drain, which carries its share of the quasi
current, sits at the tail target.

Each run has its own folder under --runs with a .spiceinit that pins
ngspice to one thread, and the corners run side by side, one a core. A run
that fails, times out or prints no figure stops the check with exit 1.
"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clarm import sizing
from clarm.analysis import budgets, operating
from clarm.analysis.design import table_design
from clarm.analysis.devices import DeviceError, DeviceTable
from clarm.analysis.law import current_factor
from clarm.analysis.stage import Currents
from clarm.netlist.render import instance_count, render
from clarm.results import (MIXER_SIZING, SCHEMATIC, SCHEMATIC_GENERATOR, SCHEMATIC_HEADER, CheckError, digest,
                           read_schematic, schematic_table)
from clarm.study.runs import figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "clarm" / "analysis" / "data" / "devices.csv"
SIZING = MIXER_SIZING
TWOTONE = ROOT / "benches" / "twotone.sp"
RESULTS = SCHEMATIC
GENERATOR = SCHEMATIC_GENERATOR

# Replica ratio, the gain of the bias loops, and the passives of the study cell
REPLICA = 16
LOOP_GAIN = 1000
COUPLING = "2p"
GATE_BIAS = "20k"

# Agreement of the hand model with the schematic: DC branch currents and gain
CURRENT_TOLERANCE = 0.05
GAIN_TOLERANCE_DB = 1.0

# Branch currents that the operating point prints, by ammeter
AMMETERS = ("input_p", "input_n", "quasi_p", "quasi_n", "follower_p", "follower_n")


def pfets(name, count, drain, gate, source, finger, length):
    """count kit pfet fingers of one device, each its own instance, n-well on the source."""
    return [f"X{name}_{index} {drain} {gate} {source} {source} sky130_fd_pr__pfet_01v8 W={finger:g} L={length:g}"
            for index in range(count)]


def bias_point(document, resistor_corner, temperature):
    """The law's currents in A at one corner, from the sizing file."""
    values = document["currents_ua"]
    factor = current_factor(document["law"], resistor_corner, temperature)
    return Currents(*(1e-6 * values[name] for name in ("input", "quasi", "follower", "sink"))).scaled(factor)


def corner_cell(document, corner, offsets=None):
    """The study cell of one corner with the law's currents, and those currents."""
    _section, resistor_corner, _supply, temperature = budgets.CORNERS[corner]
    currents = bias_point(document, resistor_corner, temperature)
    cell = study_cell(document, currents, offsets)
    return cell, currents


def disagreements(hand, found):
    """Where the hand model's DC branch currents or gain leave the schematic's by more than the tolerance."""
    lines = []
    for key in ("input_ua", "quasi_ua", "follower_ua", "switch_ua"):
        share = abs(hand[key] - found[key]) / abs(found[key])
        if share > CURRENT_TOLERANCE:
            lines.append(f"{key} hand {hand[key]:.2f}, schematic {found[key]:.2f}, {100 * share:.2f} % apart")
    if abs(hand["gain_db"] - found["gain_db"]) > GAIN_TOLERANCE_DB:
        lines.append(f"gain_db hand {hand['gain_db']:.2f}, schematic {found['gain_db']:.2f}")
    return lines


def study_cell(document, currents, offsets=None, gates=None):
    """The subcircuit mixer of the study with its bias, as text.

    offsets = (switch, input, load) adds a DC offset in V on the LO_P gates,
    which are one switch of each pair, one in V on the RF_P input gate, and a
    share of the P load in series with it. gates = (B1, BQ) holds the input
    and quasi gate biases at the values that the replica loops found in the
    operating point, in place of the loops. The loops have no dynamics of
    their own here, and in a transient an instantaneous loop of gain 1000
    rings or stops the time step, so the two-tone run takes the fixed values.
    """
    switch_offset, input_offset, load_share = offsets or (0.0, 0.0, 0.0)
    devices, replicas, resistors = document["devices"], document["replicas"], document["resistors_ohm"]
    quasi, followers = devices["quasi_pair"], devices["followers"]
    tail_target, follower_gate = document["bias_v"]["tail_target"], document["bias_v"]["follower_gate"]
    lines = [".subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N"]

    # Input pair, degenerated, with an ammeter at each drain
    lines += ["XINPUT IN_P IN_N GATE_P GATE_N SRC_P SRC_N VSS mixer_input_pair",
              f"RDEGENERATION_P SRC_P VSS {resistors['degeneration']:g}",
              f"RDEGENERATION_N SRC_N VSS {resistors['degeneration']:g}",
              "VINPUT_P TAIL_P IN_P 0", "VINPUT_N TAIL_N IN_N 0",
              f"CRF_P RF_P GATE_P {COUPLING}", f"CRF_N RF_N GATE_N {COUPLING}",
              f"RGATE_P GATE_P GATE_P_BIAS {GATE_BIAS}", f"RGATE_N GATE_N B1 {GATE_BIAS}",
              f"VINPUT_OFFSET GATE_P_BIAS B1 {input_offset:.6g}"]

    # Quasi devices and followers of the opposite input, sharing node S of their side
    for side, other in (("P", "N"), ("N", "P")):
        lines += pfets(f"QUASI_{side}", quasi["fingers"], f"QD_{side}", "BQ", f"S_{side}",
                       quasi["finger_width"], quasi["length"])
        lines += pfets(f"FOLLOWER_{side}", followers["fingers"], f"FD_{side}", f"FGATE_{side}", f"S_{side}",
                       followers["finger_width"], followers["length"])
        lines += [f"VQUASI_{side} QD_{side} TAIL_{side} 0", f"VFOLLOWER_{side} FD_{side} VSS 0",
                  f"CFOLLOWER_{side} RF_{other} FGATE_{side} {COUPLING}",
                  f"RFOLLOWER_{side} FGATE_{side} BF {GATE_BIAS}",
                  f"ISOURCE_{side} VDD S_{side} {currents.quasi + currents.follower:.6g}",
                  f"ISINK_{side} TAIL_{side} VSS {currents.sink:.6g}"]

    # Quad, loads and baseband capacitors
    load = resistors["load"] * load_share
    lines += ["XQUAD LO_NG LO_PG IF_N IF_P TAIL_N TAIL_P VSS mixer_switches",
              f"CLO_P LO_P LO_PG {COUPLING}", f"CLO_N LO_N LO_NG {COUPLING}",
              f"RLO_P LO_PG LO_P_BIAS {GATE_BIAS}", f"RLO_N LO_NG LOB {GATE_BIAS}",
              f"VLO_OFFSET LO_P_BIAS LOB {switch_offset:.6g}",
              "XLOADS VDD LOAD_P VDD IF_N VSS mixer_loads",
              f"RLOAD_SHARE LOAD_P IF_P {max(load, 1e-3):.6g}",
              "XBASEBAND IF_P IF_N VSS VSS mixer_baseband"]

    # Tail target and follower gate bias, which the bias block gives
    lines += [f"VTAIL_TARGET TT VSS {tail_target:g}", f"VFOLLOWER_GATE BF VSS {follower_gate:g}"]

    # Switch replica, diode-connected on the tail target
    switch = replicas["switch"]
    lines += replica_fingers("SWITCH", switch, "LOB", "LOB", "TT", "VSS")
    lines += [f"IREPLICA_SWITCH VDD LOB {currents.tail / 2 * switch['share']:.6g}"]

    # Hold the gate biases that the loops found, for a transient
    if gates is not None:
        lines += [f"VINPUT_GATE B1 VSS {gates[0]:.9g}", f"VQUASI_GATE BQ VSS {gates[1]:.9g}", ".ends mixer"]
        return "\n".join(lines) + "\n"

    # Input replica, whose gate a loop drives until its drain sits at the tail target
    replica = replicas["input"]
    lines += replica_fingers("INPUT", replica, "RD", "B1", "B1_SOURCE", "VSS")
    lines += [f"RREPLICA_INPUT B1_SOURCE VSS {replica['degeneration_ohm']:g}",
              f"IREPLICA_INPUT VDD RD {currents.input * replica['share']:.6g}",
              f"EINPUT_LOOP B1 VSS RD TT {LOOP_GAIN:g}"]

    # Follower and quasi replicas on one node, the quasi gate driven until its drain sits at the tail target
    quasi_replica, follower_replica = replicas["quasi"], replicas["follower"]
    lines += replica_fingers("FOLLOWER", follower_replica, "VSS", "BF", "SR", "SR")
    lines += replica_fingers("QUASI", quasi_replica, "RQ", "BQ", "SR", "SR")
    lines += [f"IREPLICA_SOURCE VDD SR "
              f"{currents.quasi * quasi_replica['share'] + currents.follower * follower_replica['share']:.6g}",
              f"IREPLICA_QUASI RQ VSS {currents.quasi * quasi_replica['share']:.6g}",
              f"EQUASI_LOOP BQ VSS RQ TT {LOOP_GAIN:g}",
              ".ends mixer"]
    return "\n".join(lines) + "\n"


def replica_fingers(name, replica, drain, gate, source, body):
    """The fingers of one replica, each its own instance."""
    return [f"XREPLICA_{name}_{index} {drain} {gate} {source} {body} {replica['model']} "
            f"W={replica['finger_width']:g} L={replica['length']:g}" for index in range(replica["fingers"])]


def primitives_text(cells):
    """The rendered subcircuits of the mixer's primitive cells that the study cell uses."""
    names = ("mixer_input_pair", "mixer_switches", "mixer_loads", "mixer_baseband")
    return "".join(render(name, cells[name]) for name in names)


OPERATING_POINT = """\
* Operating point of the study cell
VDD vdd 0 {{vdd}}
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer
RRFP rf_p 0 25
RRFN rf_n 0 25
RLOP lo_p 0 25
RLON lo_n 0 25
.options klu
.control
op
{prints}
echo "tail_p_v = $&v(xdut.tail_p)"
echo "b1_v = $&v(xdut.b1)"
echo "bq_v = $&v(xdut.bq)"
echo "s_p_v = $&v(xdut.s_p)"
let supply = -i(vdd)
echo "supply_a = $&supply"
.endc
.end
"""


def operating_point_deck():
    prints = "\n".join(f'let {name} = i(v.xdut.v{name})\necho "{name}_a = $&{name}"' for name in AMMETERS)
    return OPERATING_POINT.format(prints=prints)


def run_operating_point(folder, header, library, cell):
    """The operating point of the study cell; return its branch currents and nodes."""
    output, _core = run_deck(folder, header + library + cell + operating_point_deck())
    return figures_of(output, [f"{name}_a" for name in AMMETERS] + ["tail_p_v", "s_p_v", "supply_a", "b1_v",
                                                                   "bq_v"])


def run_corner(folder, header, library, document, currents, offsets):
    """The operating point and the two-tone run of one corner; return their figures."""
    cell = study_cell(document, currents, offsets)
    figures = run_operating_point(folder / "op", header, library, cell)

    # Run the two-tone bench as signoff would on the loops' gate biases, then its post script
    fixed = study_cell(document, currents, offsets, gates=(figures["b1_v"], figures["bq_v"]))
    bench = TWOTONE.read_text().split("\n", 1)[1]
    output, core = run_deck(folder / "twotone", header + library + fixed + bench)
    post = subprocess.run([sys.executable, "-m", "clarm.measure", "twotone", str(folder / "twotone")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    (folder / "twotone" / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise CheckError(f"clarm.measure twotone failed in {folder / 'twotone'}: {post.stderr.strip()}")
    figures.update(figures_of(post.stdout, ["gain_db", "iip3_dbm", "iip2_dbm", "iip2_floor_limited", "idd_ma",
                                            "floor_dbc"]))
    figures["core_seconds"] = core
    return figures


def hand_figures(table, mixer, corner):
    """The hand model's figures at one corner of the specification, currents from its operating point."""
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    factor = current_factor(mixer.law, resistor_corner, temperature)
    point = operating.solve(table, mixer, section, temperature, supply, mixer.currents.scaled(factor),
                            budgets.load(mixer, resistor_corner, temperature))
    found = budgets.corner_point(table, mixer, section, temperature, supply=supply)
    return {"input_ua": 1e6 * point.input, "quasi_ua": 1e6 * point.quasi, "follower_ua": 1e6 * point.follower,
            "switch_ua": 1e6 * point.tail_current / 2, "tail_v": point.tail, "gain_db": found.gain_db,
            "iip3_dbm": found.iip3_dbm, "iip2_offsets_dbm": budgets.iip2_fixed(table, mixer, corner)}


def schematic_figures(clean, offset, sink):
    """Branch currents of the P side, gain, IIP3 and IIP2 with offsets, from one corner's runs."""
    switch = (clean["input_p_a"] + sink - clean["quasi_p_a"]) / 2
    return {"input_ua": 1e6 * clean["input_p_a"], "quasi_ua": 1e6 * clean["quasi_p_a"],
            "follower_ua": 1e6 * clean["follower_p_a"], "switch_ua": 1e6 * switch,
            "gain_db": clean["gain_db"], "iip3_dbm": clean["iip3_dbm"], "iip2_offsets_dbm": offset["iip2_dbm"],
            "iip2_offsets_floor_limited": offset["iip2_floor_limited"], "floor_dbc": clean["floor_dbc"],
            "tail_v": clean["tail_p_v"], "supply_ma": clean["idd_ma"], "core_seconds": clean["core_seconds"]}


def check(table, mixer, document, runs, workers):
    """Run every corner of the study clean and with fixed offsets; return {corner: (hand, schematic)}."""
    cells = sizing.load(SIZING)
    library = primitives_text(cells)
    jobs = {}
    for corner, (section, resistor_corner, supply, temperature) in budgets.CORNERS.items():
        header = model_header(section, resistor_corner, supply, temperature)
        currents = bias_point(document, resistor_corner, temperature)
        for case, offsets in (("clean", None), ("offsets", budgets.FIXED_OFFSETS)):
            jobs[(corner, case)] = (Path(runs) / corner / case, header, currents, offsets)

    # Run every corner and case side by side, one thread a run
    print(f"clarm.study.schematic: {len(jobs)} runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run_corner, folder, header, library, document, currents, offsets)
                   for key, (folder, header, currents, offsets) in jobs.items()}
        raw = {}
        for key, future in futures.items():
            raw[key] = future.result()
            print(f"{key[0]} {key[1]}: done, two-tone run {raw[key]['core_seconds']:.1f} s of one core", flush=True)
    count = instance_count([library, study_cell(document, jobs[("tt", "clean")][2])])
    return {corner: (hand_figures(table, mixer, corner),
                     schematic_figures(raw[(corner, "clean")], raw[(corner, "offsets")], jobs[(corner, "clean")][2].sink))
            for corner in budgets.CORNERS}, count


def write_results(path, results, count):
    """Write the figures of every corner, hand beside schematic, with the sizing file's digest."""
    lines = [f"# Written by {GENERATOR}; do not edit.",
             f"# sizing {SIZING.relative_to(ROOT)} sha256 {digest(SIZING)}",
             SCHEMATIC_HEADER]
    for corner, (hand, found) in results.items():
        for figure, value in found.items():
            lines.append(f"{corner},{figure},{hand[figure]:.6g},{value:.6g}" if figure in hand
                         else f"{corner},{figure},,{value:.6g}")
    lines.append(f"all,instances,,{count}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sized mixer core on the schematic beside the hand model.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--runs", default="build/sizing_check")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        table = DeviceTable.load(args.table)
        mixer = table_design(table)
        document = sizing.read_yaml(SIZING, "sizing file")
        results, count = check(table, mixer, document, args.runs, args.workers)
        write_results(args.out, results, count)
        found = read_schematic(args.out)
        args.out = Path(args.out).resolve().relative_to(ROOT) if Path(args.out).resolve().is_relative_to(ROOT) else args.out
    except (DeviceError, CheckError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in schematic_table(found, list(budgets.CORNERS)):
        print(line)
    print(f"clarm.study.schematic: {count} instances, wrote {args.out} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
