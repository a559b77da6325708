"""Schematic check of the hand analysis.

    python3 -m clarm.analysis.schematic [--table clarm/analysis/data/devices.csv] [--runs build/sizing_check]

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
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clarm import sizing
from clarm.analysis import budgets, operating
from clarm.analysis.devices import DeviceError, DeviceTable
from clarm.analysis.law import current_factor
from clarm.analysis.stage import Currents
from clarm.netlist.render import render

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "clarm" / "analysis" / "data" / "devices.csv"
SIZING = ROOT / "sizing" / "mixer.yaml"
TWOTONE = ROOT / "benches" / "twotone.sp"
RESULTS = ROOT / "clarm" / "analysis" / "data" / "schematic.csv"
GENERATOR = "python3 -m clarm.analysis.schematic"

# Kit files of each corner, as signoff includes them
FET = {"tt": "tt", "ss": "ss", "ff": "ff"}
RESCAP = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
          "low": ("low", "res_low__cap_low")}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT_SECONDS = 1800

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


class CheckError(Exception):
    """A run that failed, timed out or printed no figure."""


def model_header(section, resistor_corner, supply, temperature):
    """Model includes, supply and temperature of one corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise CheckError(f"kit folder {combined} is missing")
    res, rescap = RESCAP[resistor_corner]
    lines = [f"* {section}, {supply:g} V, {temperature:g} C, res {resistor_corner}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                                           ("corner_factor", 1), ("process_mc_factor", 1),
                                                           ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{FET[section]}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{res}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{section}.spice", f"corners/{section}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {combined / name}" for name in files]
    lines += [".option seed=1", f".temp {temperature:g}", f".param vdd={supply:g}"]
    return "\n".join(lines) + "\n"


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


def run_deck(folder, deck, timeout=TIMEOUT_SECONDS):
    """Run one deck in its own folder; return its output and core seconds."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    command = ["/usr/bin/time", "-f", "core_seconds %U %S", ngspice, "-b", "run.sp"]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error\b", output, re.IGNORECASE | re.MULTILINE):
        raise CheckError(f"ngspice failed in {folder}, see run.log")
    match = re.search(r"core_seconds ([\d.]+) ([\d.]+)", output)
    if not match:
        raise CheckError(f"no core time of ngspice in {folder}, see run.log")
    return output, float(match.group(1)) + float(match.group(2))


def figures_of(output, names):
    """Every printed "name = number" of the names, which must all be there."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise CheckError(f"no figure {name} in the output")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise CheckError(f"figure {name} is not a number: {match.group(1)!r}") from None
    return found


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


def instance_count(texts):
    """Kit device instances in netlist texts, fingers and dummies counted."""
    return sum(1 for text in texts for line in text.splitlines()
               if line[:1].upper() == "X" and "sky130_fd_pr__" in line)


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
    print(f"clarm.analysis.schematic: {len(jobs)} runs on {workers} workers", flush=True)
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


def digest(path=None, text=None):
    """SHA-256 of a file's bytes or of a text, which ties a results file to its sizing file."""
    data = text.encode() if text is not None else Path(path).read_bytes()
    return hashlib.sha256(data).hexdigest()


def write_results(path, results, count):
    """Write the figures of every corner, hand beside schematic, with the sizing file's digest."""
    lines = [f"# Written by {GENERATOR}; do not edit.",
             f"# sizing {SIZING.relative_to(ROOT)} sha256 {digest(SIZING)}",
             "corner,figure,hand,schematic"]
    for corner, (hand, found) in results.items():
        for figure, value in found.items():
            lines.append(f"{corner},{figure},{hand[figure]:.6g},{value:.6g}" if figure in hand
                         else f"{corner},{figure},,{value:.6g}")
    lines.append(f"all,instances,,{count}")
    Path(path).write_text("\n".join(lines) + "\n")


def results_lines(path, kind, expected, header, rerun, error=CheckError, other=None):
    """The shown name and the numbered data lines of a results file tied to its input by a digest.

    Line 2 is "# KIND [NAME] sha256 DIGEST" and line 3 the header. Refuses a
    missing file, a missing digest, a digest other than expected, which names
    NAME or other, and another header.
    """
    path = Path(path)
    shown = path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
    if not path.is_file():
        raise error(f"results {shown} are missing; run {rerun}")
    lines = path.read_text().splitlines()
    match = re.fullmatch(rf"# {kind}(?: (\S+))? sha256 ([0-9a-f]{{64}})", lines[1] if len(lines) > 1 else "")
    if not match:
        raise error(f"{shown}: no {kind} digest on line 2")
    if match.group(2) != expected:
        raise error(f"{shown} belongs to another {other or match.group(1) or kind}; run {rerun}")
    if len(lines) < 4 or lines[2] != header:
        raise error(f"{shown}: no header {header} on line 3")
    return shown, list(enumerate(lines[3:], start=4))


def write_netlist_figures(path, text, header, results, figures, generator):
    """Write figures by name, NAME,FIGURE,VALUE a line, tied to a bias netlist text by its digest."""
    lines = [f"# Written by {generator}; do not edit.", f"# netlist sha256 {digest(text=text)}", header]
    for name, found in results.items():
        lines += [f"{name},{figure},{found[figure]:.6g}" for figure in figures]
    Path(path).write_text("\n".join(lines) + "\n")


def netlist_figures(path, text, header, names, figures, rerun):
    """Figures of a results file tied to a bias netlist text, by (name, figure).

    Each data line is NAME,FIGURE,VALUE. Refuses what results_lines refuses,
    an unparsed line, a value that is not finite, and a name or figure missing.
    """
    shown, lines = results_lines(path, "netlist", digest(text=text), header, rerun, other="bias netlist")
    found = {}
    for number, line in lines:
        fields = line.split(",")
        try:
            if len(fields) != 3 or fields[0] not in names or fields[1] not in figures:
                raise ValueError
            value = float(fields[2])
        except ValueError:
            raise CheckError(f"{shown} line {number}: unparsed line {line!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{shown} line {number}: value not finite")
        found[(fields[0], fields[1])] = value
    missing = [(name, figure) for name in names for figure in figures if (name, figure) not in found]
    if missing:
        raise CheckError(f"{shown}: no {missing[0][1]} at {missing[0][0]}")
    return found


def read_results(path=RESULTS, sizing_path=SIZING, sizing_text=None):
    """The committed results by (corner, figure) as (hand, schematic), hand None where the hand gives none.

    Refuses a missing or garbled file, and one written for another sizing
    file than sizing_path, or than sizing_text where it is given.
    """
    shown, lines = results_lines(path, "sizing", digest(sizing_path, sizing_text), "corner,figure,hand,schematic",
                                 "make sizing-check")
    found = {}
    for number, line in lines:
        fields = line.split(",")
        try:
            if len(fields) != 4:
                raise ValueError
            hand = float(fields[2]) if fields[2] else None
            value = float(fields[3])
        except ValueError:
            raise CheckError(f"{shown} line {number}: unparsed line {line!r}") from None
        if not math.isfinite(value) or (hand is not None and not math.isfinite(hand)):
            raise CheckError(f"{shown} line {number}: value not finite")
        found[(fields[0], fields[1])] = (hand, value)
    return found


ROWS = (("input device current", "input_ua", "uA"), ("quasi device current", "quasi_ua", "uA"),
        ("follower current", "follower_ua", "uA"), ("switch current", "switch_ua", "uA"),
        ("conversion gain", "gain_db", "dB"), ("IIP3", "iip3_dbm", "dBm"),
        ("IIP2, fixed offsets", "iip2_offsets_dbm", "dBm"))


def table_lines(found, corners):
    """Markdown rows of hand against schematic at each corner, from read_results()."""
    lines = ["| Figure | " + " | ".join(f"{corner} hand | {corner} schematic" for corner in corners) + " |",
             "| --- |" + " --- | --- |" * len(corners)]
    for label, key, unit in ROWS:
        cells = []
        for corner in corners:
            hand, value = found[(corner, key)]
            bound = "at least " if found.get((corner, f"{key.removesuffix('_dbm')}_floor_limited"), (0, 0))[1] else ""
            cells += [f"{hand:.2f} {unit}", f"{bound}{value:.2f} {unit}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sized mixer core on the schematic beside the hand model.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--runs", default="build/sizing_check")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    from clarm.analysis.__main__ import table_design
    started = time.time()
    try:
        table = DeviceTable.load(args.table)
        mixer = table_design(table)
        document = sizing.read_yaml(SIZING, "sizing file")
        results, count = check(table, mixer, document, args.runs, args.workers)
        write_results(args.out, results, count)
        found = read_results(args.out)
        args.out = Path(args.out).resolve().relative_to(ROOT) if Path(args.out).resolve().is_relative_to(ROOT) else args.out
    except (DeviceError, CheckError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in table_lines(found, list(budgets.CORNERS)):
        print(line)
    print(f"clarm.analysis.schematic: {count} instances, wrote {args.out} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
