"""Schematic check of the hand analysis on the mixer's own template.

    python3 -m clarm.study.schematic [--table clarm/analysis/data/devices.csv] [--runs build/sizing_check]
                                     [--step 40p] [--corners tt,ss_hot_low,ff_cold_high]

The check renders the whole mixer from sizing/mixer.yaml and
templates/mixer.spice.j2, bias block included, as make netlists does, and
runs two decks at tt, ss_hot_low and ff_cold_high: a DC operating point
that reads every branch current through ammeters that the check inserts,
and the real two-tone bench benches/twotone.sp with its post script
clarm.measure. It runs each corner clean and with the fixed offsets of the
hand's IIP2 budget, which it inserts as a DC source in series with the
gate-bias resistor of one LO gate and of one input gate and as a share of
the P load in series with it. It prints each figure of the hand analysis
beside the schematic's, with the instance count and the core time of each
two-tone run.

The ammeters and offsets are edits of the rendered text. Each edit must
match exactly one line of the mixer's subcircuit, or the check stops, so
that a renamed net cannot leave a probe out silently.

Each run has its own folder under --runs with a .spiceinit that pins
ngspice to one thread, and the runs go side by side, one a core. A run
that fails, times out or prints no figure stops the check with exit 1.
--step sets the two-tone run's step and maximum step in place of the
bench's own, for the comparison of two steps.
"""

import argparse
import os
import re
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
from clarm.netlist.render import instance_count, render_block
from clarm.results import (MIXER_SIZING, SCHEMATIC, SCHEMATIC_GENERATOR, SCHEMATIC_HEADER, CheckError, digest,
                           read_schematic, schematic_table)
from clarm.study import bias_tc
from clarm.study.runs import figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "clarm" / "analysis" / "data" / "devices.csv"
SIZING = MIXER_SIZING
TWOTONE = ROOT / "benches" / "twotone.sp"
RESULTS = SCHEMATIC
GENERATOR = SCHEMATIC_GENERATOR

# Agreement of the hand model with the schematic: DC branch currents and gain
CURRENT_TOLERANCE = 0.05
GAIN_TOLERANCE_DB = 1.0

# Branch currents that the operating point prints, by ammeter
AMMETERS = ("input_p", "input_n", "quasi_p", "quasi_n", "follower_p", "follower_n", "sink_p", "sink_n",
            "source_p", "source_n")

# Nodes that the operating point prints
NODES = ("tail_p", "b1", "bq", "bf", "tt", "lob", "s_p", "sr")

# Edits that put an ammeter into a line of the mixer's subcircuit: (line pattern, old net, new net, ammeter)
PROBES = [
    (r"XINPUT TAIL_P TAIL_N ", "TAIL_P TAIL_N", "INPUT_DRAIN_P INPUT_DRAIN_N",
     "VINPUT_P TAIL_P INPUT_DRAIN_P 0\nVINPUT_N TAIL_N INPUT_DRAIN_N 0"),
    (r"XSINKS SINK_GATE TAIL_P TAIL_N ", "TAIL_P TAIL_N", "SINK_DRAIN_P SINK_DRAIN_N",
     "VSINK_P TAIL_P SINK_DRAIN_P 0\nVSINK_N TAIL_N SINK_DRAIN_N 0"),
    (r"XSOURCES SOURCE_GATE S_P S_N ", "S_P S_N", "SOURCE_DRAIN_P SOURCE_DRAIN_N",
     "VSOURCE_P SOURCE_DRAIN_P S_P 0\nVSOURCE_N SOURCE_DRAIN_N S_N 0"),
]

# Fingers whose drain an ammeter takes: (instance prefix, device of the sizing file, old drain, new drain, ammeter)
FINGER_PROBES = [
    ("XQUASI_P_", "quasi_pair", "TAIL_P", "QUASI_DRAIN_P", "VQUASI_P QUASI_DRAIN_P TAIL_P 0"),
    ("XQUASI_N_", "quasi_pair", "TAIL_N", "QUASI_DRAIN_N", "VQUASI_N QUASI_DRAIN_N TAIL_N 0"),
    ("XFOLLOWER_P_", "followers", "VSS", "FOLLOWER_DRAIN_P", "VFOLLOWER_P FOLLOWER_DRAIN_P VSS 0"),
    ("XFOLLOWER_N_", "followers", "VSS", "FOLLOWER_DRAIN_N", "VFOLLOWER_N FOLLOWER_DRAIN_N VSS 0"),
]


def template_text():
    """The rendered mixer, bias block and cells included, as make netlists writes it."""
    document = sizing.read_yaml(SIZING, "sizing file")
    text = render_block(document, sizing.load(SIZING))
    if text is None:
        raise CheckError("templates/mixer.spice.j2 is missing")
    return text


def split_mixer(text):
    """The text before the mixer's subcircuit, its lines, and the text after it."""
    match = re.search(r"^\.subckt mixer .*?^\.ends mixer$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise CheckError("the netlist holds no subcircuit mixer")
    return text[:match.start()], match.group(0).split("\n"), text[match.end():]


def replace_one(lines, pattern, old, new, extra):
    """Replace old by new in the one line that matches pattern, and add extra after the subcircuit's header."""
    found = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(found) != 1 or old not in lines[found[0]]:
        raise CheckError(f"the mixer holds {len(found)} lines like {pattern!r} with {old!r}, not one")
    lines[found[0]] = lines[found[0]].replace(old, new, 1)
    lines[1:1] = extra.split("\n")


def probed(text, offsets=None):
    """The netlist with ammeters on every branch and, if given, offsets = (switch V, input V, load share)."""
    head, lines, tail = split_mixer(text)
    for pattern, old, new, ammeter in PROBES:
        replace_one(lines, pattern, old, new, ammeter)

    # Move each finger's drain onto the ammeter's node, every finger that the sizing file gives
    devices = sizing.read_yaml(SIZING, "sizing file")["devices"]
    for prefix, device, old, new, ammeter in FINGER_PROBES:
        fingers = [index for index, line in enumerate(lines) if line.startswith(prefix)]
        if len(fingers) != devices[device]["fingers"] or any(lines[index].split()[1] != old for index in fingers):
            raise CheckError(f"the mixer holds {len(fingers)} fingers {prefix} with drain {old}, "
                             f"not the {devices[device]['fingers']} of {device}")
        for index in fingers:
            parts = lines[index].split()
            lines[index] = " ".join([parts[0], new] + parts[2:])
        lines[1:1] = [ammeter]

    # Insert the fixed offsets
    if offsets is not None:
        switch, gate, share = offsets
        load = sizing.read_yaml(SIZING, "sizing file")["resistors_ohm"]["load"]
        replace_one(lines, r"XRLO_P LO_PG LOB ", "LOB", "LO_P_BIAS", f"VLO_OFFSET LO_P_BIAS LOB {switch:.6g}")
        replace_one(lines, r"XRGATE_P GATE_P B1 ", "B1", "GATE_P_BIAS", f"VINPUT_OFFSET GATE_P_BIAS B1 {gate:.6g}")
        replace_one(lines, r"XLOADS VDD IF_P ", "IF_P", "LOAD_P", f"RLOAD_SHARE LOAD_P IF_P {load * share:.6g}")
    return head + "\n".join(lines) + tail


# Parts of the mixer for its instance count, by the instance names of its subcircuit
PARTS = (("bias block", ("XBIAS",)), ("input pair", ("XINPUT",)), ("degeneration", ("XDEGENERATION",)),
         ("quasi devices", ("XQUASI_", "XDUMMY_QUASI_")), ("followers", ("XFOLLOWER_", "XDUMMY_FOLLOWER_")),
         ("switch quad", ("XQUAD",)), ("loads", ("XLOADS",)), ("baseband capacitors", ("XBASEBAND",)),
         ("sinks", ("XSINKS",)), ("sources", ("XSOURCES",)),
         ("replicas and cascode", ("XREPLICA_", "XDUMMY_REPLICA_", "XCASCODE_", "XDUMMY_CASCODE_",
                                   "XRREPLICA_")),
         ("quasi loop amplifier", ("XLOOP_", "XDUMMY_LOOP_")),
         ("coupling and hold capacitors", ("XC",)), ("bias resistors", ("XR",)))


def subcircuits(text):
    """Each subcircuit's instance lines by name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name is not None and line[:1].upper() == "X":
            found[name].append(words)
    return found


def part_counts(text):
    """Kit device instances of the mixer by part, fingers and dummies counted."""
    cells = subcircuits(text)

    def count(words):
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.startswith("sky130_fd_pr__"):
            return 1
        if model not in cells:
            raise CheckError(f"the netlist has no subcircuit {model}")
        return sum(count(inner) for inner in cells[model])

    counts = {part: 0 for part, _prefixes in PARTS}
    for words in cells.get("mixer", []):
        part = next((part for part, prefixes in PARTS if words[0].startswith(prefixes)), None)
        if part is None:
            raise CheckError(f"instance {words[0]} of the mixer belongs to no part")
        counts[part] += count(words)
    return counts


def disagreements(hand, found):
    """Where the hand model's DC branch currents or gain leave the schematic's by more than the tolerance."""
    lines = []
    for key in ("input_ua", "quasi_ua", "follower_ua", "sink_ua", "switch_ua"):
        share = abs(hand[key] - found[key]) / abs(found[key])
        if share > CURRENT_TOLERANCE:
            lines.append(f"{key} hand {hand[key]:.2f}, schematic {found[key]:.2f}, {100 * share:.2f} % apart")
    if "gain_db" in hand and abs(hand["gain_db"] - found["gain_db"]) > GAIN_TOLERANCE_DB:
        lines.append(f"gain_db hand {hand['gain_db']:.2f}, schematic {found['gain_db']:.2f}")
    return lines


# Guides of the operating point: every node shunted to ground by 1 Tohm, and Newton started from
# the hand model's node voltages. A run whose point is not live is refused below
GUIDES = """\
.options rshunt=1e12
.nodeset v(xdut.tail_p)={tail:.4f} v(xdut.tail_n)={tail:.4f} v(xdut.b1)={b1:.4f} v(xdut.bq)={bq:.4f}
+ v(xdut.lob)={lob:.4f} v(xdut.s_p)={node:.4f} v(xdut.s_n)={node:.4f} v(xdut.sr)={node:.4f}
+ v(xdut.quasi_drain)={tail:.4f}
"""

# Bounds of a live operating point: the tail nodes in V, and the two-tone run's supply current
# against the operating point's, as a share
TAIL_BOUNDS = (0.2, 0.9)
SUPPLY_SHARE = 0.05


def guides(table, mixer, corner):
    """The operating point's guides at one corner, from the hand model's node voltages."""
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    factor = current_factor(mixer.law, resistor_corner, temperature)
    point = operating.solve(table, mixer, section, temperature, supply, mixer.currents.scaled(factor),
                            budgets.load(mixer, resistor_corner, temperature))
    return GUIDES.format(tail=point.tail, b1=point.input_gate, bq=point.quasi_gate, lob=point.lo_gate,
                         node=point.source_node)


def live(figures):
    """Refuse an operating point with a branch current of the wrong sign or a tail node out of bounds."""
    wrong = [name for name in AMMETERS if not figures[f"{name}_a"] > 0]
    if wrong:
        raise CheckError(f"the operating point has no live current in {', '.join(wrong)}")
    if not TAIL_BOUNDS[0] < figures["tail_p_v"] < TAIL_BOUNDS[1]:
        raise CheckError(f"the operating point has its tail node at {figures['tail_p_v']:.3f} V")


# File of every node voltage of an operating point, which seeds the decks that follow it
NODES_FILE = "nodes.txt"


def seeds(folder):
    """A .nodeset of every node voltage of the operating point run in folder.

    A deck that starts Newton from the whole of a live point, the two-tone
    run or a broken loop, lands on that point, where the hand's few guides
    let one of them reach a false one.
    """
    path = Path(folder) / NODES_FILE
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and "(" not in words[0]:
            try:
                value = float(words[2])
            except ValueError:
                raise CheckError(f"{path}: unparsed line {line!r}") from None
            found.append(f"+ v({words[0]})={value:.9g}")
    if not any(name.startswith("+ v(xdut.tail_p)=") for name in found):
        raise CheckError(f"{path} holds no tail node")
    return ".nodeset\n" + "\n".join(found) + "\n"


OPERATING_POINT = """\
* Operating point of the mixer
VDD vdd 0 {{vdd}}
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer
RRFP rf_p 0 25
RRFN rf_n 0 25
RLOP lo_p 0 25
RLON lo_n 0 25
.options klu
.control
op
print all > {nodes}
{prints}
let supply = -i(vdd)
echo "supply_a = $&supply"
.endc
.end
"""


def operating_point_deck():
    prints = [f'let {name} = i(v.xdut.v{name})\necho "{name}_a = $&{name}"' for name in AMMETERS]
    prints += [f'echo "{name}_v = $&v(xdut.{name})"' for name in NODES]
    return OPERATING_POINT.format(prints="\n".join(prints), nodes=NODES_FILE)


RESISTOR_PROBE = """\
* res_xhigh_po values of the mixer
{instances}
.control
op
{lets}
.endc
.end
"""


def resistor_values(folder, header, text):
    """The kit's resistance of each res_xhigh_po kind of the text at the header's corner, in one tiny run."""
    kinds = sorted({kind for _index, _name, _plus, _minus, kind in bias_tc.resistor_instances(text)})
    if not kinds:
        raise CheckError("the netlist holds no res_xhigh_po instance")
    instances, lets = [], []
    for number, kind in enumerate(kinds):
        instances += [f"VPROBE_{number} probe_{number} 0 {bias_tc.PROBE_VOLTAGE:g}",
                      f"XPROBE_{number} probe_{number} 0 0 {kind}"]
        lets.append(f'let ohm_{number} = {bias_tc.PROBE_VOLTAGE:g} / -i(vprobe_{number})\n'
                    f'echo "ohm_{number} = $&ohm_{number}"')
    output, _core = run_deck(Path(folder), header + RESISTOR_PROBE.format(instances="\n".join(instances),
                                                                          lets="\n".join(lets)))
    found = figures_of(output, [f"ohm_{number}" for number in range(len(kinds))])
    values = {kind: (found[f"ohm_{number}"], 0.0, 0.0) for number, kind in enumerate(kinds)}
    if not all(ohm > 0 for ohm, _tc1, _tc2 in values.values()):
        raise CheckError(f"the kit gives a resistance of zero or below in {folder}")
    return values


def run_operating_point(folder, header, text, guides):
    """The operating point of the probed mixer; return its currents and nodes.

    The kit's res_xhigh_po body turns to a negative resistance some 9 V
    across a short unit, where Newton's steps and even a supply ramp reached
    false points at some corners. So the point is found twice: first with
    every res_xhigh_po a plain resistor of the kit's value at this corner,
    which has no such region, from the guides, then on the real netlist from
    every node of that first point.
    """
    folder = Path(folder)
    plain = bias_tc.replace_resistors(text, resistor_values(folder / "resistors", header, text))
    run_deck(folder / "plain", "* mixer operating point, plain resistors\n" + header + guides + plain
             + operating_point_deck())
    output, _core = run_deck(folder, "* mixer operating point\n" + header + guides + seeds(folder / "plain") + text
                             + operating_point_deck())
    figures = figures_of(output, [f"{name}_a" for name in AMMETERS] + [f"{name}_v" for name in NODES]
                         + ["supply_a"])
    live(figures)
    return figures


def twotone_bench(step=None):
    """The two-tone bench without its title line, with its step and maximum step set to step if given."""
    bench = TWOTONE.read_text().split("\n", 1)[1]
    if step is not None:
        bench, count = re.subn(r"^tran \S+ 1\.2u 0 \S+$", f"tran {step} 1.2u 0 {step}", bench, flags=re.MULTILINE)
        if count != 1:
            raise CheckError(f"{TWOTONE.name} holds {count} tran lines of 1.2 us, not one")
    return bench


def run_corner(folder, header, guides, text, offsets, step=None):
    """The operating point and the two-tone run of one corner; return their figures."""
    netlist = probed(text, offsets)
    figures = run_operating_point(folder / "op", header, netlist, guides)

    # Run the two-tone bench as signoff would, from every node of the operating point, then its post script
    output, core = run_deck(folder / "twotone", "* mixer two-tone run\n" + header + guides + seeds(folder / "op")
                            + netlist + twotone_bench(step))
    post = subprocess.run([sys.executable, "-m", "clarm.measure", "twotone", str(folder / "twotone")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    (folder / "twotone" / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise CheckError(f"clarm.measure twotone failed in {folder / 'twotone'}: {post.stderr.strip()}")
    figures.update(figures_of(post.stdout, ["gain_db", "iip3_dbm", "iip2_dbm", "iip2_floor_limited", "idd_ma",
                                            "floor_dbc"]))
    figures["core_seconds"] = core

    same_point(figures["supply_a"], figures["idd_ma"], folder / "twotone")
    return figures


def same_point(supply_a, idd_ma, folder):
    """Refuse a two-tone run that started from another point than the operating point's."""
    share = abs(1e-3 * idd_ma / supply_a - 1)
    if share > SUPPLY_SHARE:
        raise CheckError(f"the two-tone run in {folder} draws {idd_ma:.3f} mA against the operating point's "
                         f"{1e3 * supply_a:.3f} mA")


def hand_figures(table, mixer, corner):
    """The hand model's figures at one corner of the specification, currents from its operating point."""
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    factor = current_factor(mixer.law, resistor_corner, temperature)
    point = operating.solve(table, mixer, section, temperature, supply, mixer.currents.scaled(factor),
                            budgets.load(mixer, resistor_corner, temperature))
    found = budgets.corner_point(table, mixer, section, temperature, supply=supply)
    return {"input_ua": 1e6 * point.input, "quasi_ua": 1e6 * point.quasi, "follower_ua": 1e6 * point.follower,
            "sink_ua": 1e6 * point.sink, "switch_ua": 1e6 * point.tail_current / 2, "tail_v": point.tail,
            "gain_db": found.gain_db, "iip3_dbm": found.iip3_dbm,
            "iip2_offsets_dbm": budgets.iip2_fixed(table, mixer, corner)}


def branch_figures(raw):
    """Branch currents of the P side in uA and the tail node in V, from one operating point."""
    switch = (raw["input_p_a"] + raw["sink_p_a"] - raw["quasi_p_a"]) / 2
    return {"input_ua": 1e6 * raw["input_p_a"], "quasi_ua": 1e6 * raw["quasi_p_a"],
            "follower_ua": 1e6 * raw["follower_p_a"], "sink_ua": 1e6 * raw["sink_p_a"], "switch_ua": 1e6 * switch,
            "tail_v": raw["tail_p_v"]}


def schematic_figures(clean, offset):
    """Branch currents of the P side, gain, IIP3 and IIP2 with offsets, from one corner's runs."""
    return {**branch_figures(clean), "gain_db": clean["gain_db"], "iip3_dbm": clean["iip3_dbm"],
            "iip2_offsets_dbm": offset["iip2_dbm"], "iip2_offsets_floor_limited": offset["iip2_floor_limited"],
            "floor_dbc": clean["floor_dbc"], "supply_ma": clean["idd_ma"], "core_seconds": clean["core_seconds"]}


def check(table, mixer, runs, workers, corners=tuple(budgets.CORNERS), step=None):
    """Run each corner clean and with fixed offsets; return {corner: (hand, schematic)} and the instance count."""
    text = template_text()
    jobs = {}
    for corner in corners:
        section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
        header = model_header(section, resistor_corner, supply, temperature)
        for case, offsets in (("clean", None), ("offsets", budgets.FIXED_OFFSETS)):
            jobs[(corner, case)] = (Path(runs) / corner / case, header, guides(table, mixer, corner), offsets)

    # Run every corner and case side by side, one thread a run
    count = instance_count([text])
    print(f"clarm.study.schematic: {count} instances, {len(jobs)} runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run_corner, folder, header, corner_guides, text, offsets, step)
                   for key, (folder, header, corner_guides, offsets) in jobs.items()}
        raw = {}
        for key, future in futures.items():
            raw[key] = future.result()
            print(f"{key[0]} {key[1]}: done, two-tone run {raw[key]['core_seconds']:.1f} s of one core", flush=True)
    return {corner: (hand_figures(table, mixer, corner), schematic_figures(raw[(corner, "clean")],
                                                                          raw[(corner, "offsets")]))
            for corner in corners}, count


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
    for part, number in part_counts(template_text()).items():
        lines.append(f"all,instances_{part.replace(' ', '_')},,{number}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the mixer's template on the schematic beside the hand model.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--runs", default="build/sizing_check")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    parser.add_argument("--step", help="step and maximum step of the two-tone run, in place of the bench's")
    parser.add_argument("--corners", default=",".join(budgets.CORNERS))
    args = parser.parse_args(argv)
    started = time.time()
    corners = args.corners.split(",")
    try:
        if any(corner not in budgets.CORNERS for corner in corners):
            raise CheckError(f"--corners {args.corners}: each corner must be one of {', '.join(budgets.CORNERS)}")
        table = DeviceTable.load(args.table)
        mixer = table_design(table)
        results, count = check(table, mixer, args.runs, args.workers, corners, args.step)
        write_results(args.out, results, count)
        found = read_schematic(args.out)
        args.out = Path(args.out).resolve().relative_to(ROOT) if Path(args.out).resolve().is_relative_to(ROOT) else args.out
    except (DeviceError, CheckError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in schematic_table(found, corners):
        print(line)
    for corner in corners:
        print(f"{corner}: clean two-tone run {found[(corner, 'core_seconds')][1]:.1f} s of one core, against the "
              f"budget of {budgets.CORE_BUDGET_S:g} s at tt")
    print(f"clarm.study.schematic: {count} instances against the budget of {budgets.INSTANCE_BUDGET}, "
          f"wrote {args.out} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
