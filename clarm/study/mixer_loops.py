"""Loop gains of the mixer's two bias loops.

    python3 -m clarm.study.mixer_loops [--runs build/mixer_loops] [--workers N]

The mixer's template closes two loops that bias its Gm stage:

| Loop | Closed through | Broken at |
| --- | --- | --- |
| input | the input replica's drain, under a cascode on the LO bias whose drain is the input gate bias B1 | B1, the drains of the CASCODE fingers |
| quasi | the quasi replica's drain, the pfet lvt amplifier and the quasi gates BQ | BQ, the drains of the amplifier's output side |

The quasi loop is broken at BQ and not at the replica's drain, since the
quasi devices close a second loop from BQ through the tail nodes into the
amplifier's output side, which a break at the replica's drain leaves
closed. That inner loop is positive: a break at the replica's drain read
a loop gain of 25.7 dB at 180 degrees at tt, while a kick of 0.1 uA into
the replica's drain in a transient died away.

The study renders the mixer as make netlists does and breaks each loop in
the text in memory with the probe of clarm.study.bias_loop: the device's
drains move from the loop node to LOOP_RETURN, VPROBE joins LOOP_RETURN
to the node and IPROBE injects into the node. Middlebrook's double
injection then gives the loop gain whatever the impedances on either side.
Each loop first runs the operating point of the schematic check, with its
ammeters, and the broken deck starts Newton from every node of that point. The AC runs have the LO at rest,
so both switches of each pair conduct at the LO bias. The study also runs
the unbroken mixer and refuses a break that moves the loop node or the
supply current.

It runs every loop at the three corners of signoff/mixer.limits.toml,
writes clarm/analysis/data/mixer_loops.csv, tied to the rendered netlist by
its SHA-256, and prints each loop's DC gain, unity frequency and phase
margin with a MISSED line below 45 degrees. Each run has its own folder
under --runs with a .spiceinit that pins ngspice to one thread. A run that
fails, or a loop gain without a flat DC value or a unity crossing, stops
the command with exit 1.
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from clarm.analysis.design import table_design
from clarm.analysis.devices import DeviceError, DeviceTable
from clarm.results import (MIXER_LOOP_FIGURES, MIXER_LOOP_MINIMUM_DEG, MIXER_LOOPS, MIXER_LOOPS_GENERATOR,
                           MIXER_LOOPS_HEADER, CheckError, digest,
                           mixer_loop_misses, mixer_loop_table, read_mixer_loops)
from clarm.study import bias_loop, schematic
from clarm.study.runs import figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
RESULTS = MIXER_LOOPS
GENERATOR = MIXER_LOOPS_GENERATOR

# Each loop: the device whose drains leave the loop node, and the node
LOOPS = {"input": ("CASCODE", "B1"), "quasi": ("LOOP_(?:PAIR_B_P|PAIR_B_N|LOAD_B)", "BQ")}

# Largest move of the loop node in V and of the supply current, as a share, that the break may cause
OP_TOLERANCE = (1e-4, 1e-4)

TERMINATIONS = """\
VDD vdd 0 {vdd}
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer
RRFP rf_p 0 25
RRFN rf_n 0 25
RLOP lo_p 0 25
RLON lo_n 0 25
"""

CONTROL = """\
* Run op, then the voltage injection, then the current injection
.options klu reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
print all > {nodes}
echo "loop_node_v = $&v(xdut.{node})"
let supply = -i(vdd)
echo "supply_a = $&supply"
{sweeps}
.endc
.end
"""

SWEEPS = """\
ac {sweep}
wrdata voltage_injection.txt v(xdut.{node}) v(xdut.loop_return) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac {sweep}
wrdata current_injection.txt v(xdut.{node}) v(xdut.loop_return) i(v.xdut.vprobe)"""


def deck(header, text, node, broken):
    """The deck of one loop: the operating point alone, or with both AC runs on the broken loop."""
    sweeps = SWEEPS.format(sweep=bias_loop.SWEEP, node=node.lower()) if broken else ""
    control = CONTROL.format(node=node.lower(), sweeps=sweeps, nodes=schematic.NODES_FILE)
    return f"* Loop gain of the mixer's {node} loop\n" + header + text + TERMINATIONS + control


def loop_gain(folder, node):
    """The frequencies and the loop gain from the two AC runs of one folder."""
    folder = Path(folder)
    names = (f"v(xdut.{node.lower()})", "v(xdut.loop_return)", "i(v.xdut.vprobe)")
    frequencies, voltage = bias_loop.read_sweep(folder / "voltage_injection.txt", names)
    current_frequencies, current = bias_loop.read_sweep(folder / "current_injection.txt", names)
    if len(frequencies) != len(current_frequencies) or np.any(frequencies != current_frequencies):
        raise CheckError(f"{folder}: the two AC runs have other frequencies")

    # Combine the voltage and current return ratios by Middlebrook's formula
    voltage_ratio = -voltage[names[1]] / voltage[names[0]]
    current_ratio = -current[names[2]] / (1 + current[names[2]])
    return frequencies, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def run_loop(folder, loop, corner, header, guides, text):
    """One loop's figures at one corner, after checking that the break keeps the operating point."""
    device, node = LOOPS[loop]
    folder = Path(folder)
    netlist = schematic.probed(text)
    unbroken = schematic.run_operating_point(folder / "op", header, netlist, guides)
    broken_text, _moved = bias_loop.break_loop(netlist, device=device, node=node, cell="mixer")
    output, core = run_deck(folder / "probe", deck(header + guides + schematic.seeds(folder / "op"), broken_text,
                                                   node, True))
    broken = figures_of(output, ("loop_node_v", "supply_a"))

    # Refuse a break that moves the operating point
    node_shift = abs(broken["loop_node_v"] - unbroken[f"{node.lower()}_v"])
    supply_shift = abs(broken["supply_a"] / unbroken["supply_a"] - 1)
    if node_shift > OP_TOLERANCE[0] or supply_shift > OP_TOLERANCE[1]:
        raise CheckError(f"the break of the {loop} loop moves the operating point at {corner}: {node} by "
                         f"{node_shift:.3g} V, the supply current by {100 * supply_shift:.3g} %")
    frequencies, gains = loop_gain(folder / "probe", node)
    found = bias_loop.margins(frequencies, gains)
    found["core_seconds"] = core
    return found


def write_results(path, results, text):
    """Write every figure by loop and corner, tied to the rendered netlist by its digest."""
    lines = [f"# Written by {GENERATOR}; do not edit.", f"# netlist sha256 {digest(text=text)}",
             MIXER_LOOPS_HEADER]
    for (loop, corner), found in results.items():
        lines += [f"{loop},{corner},{figure},{found[figure]:.6g}" for figure in MIXER_LOOP_FIGURES]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the loop gains of the mixer's bias loops.")
    parser.add_argument("--runs", default="build/mixer_loops")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        table = DeviceTable.load(schematic.TABLE)
        mixer = table_design(table)
        text = schematic.template_text()
        jobs = {}
        for corner, point in bias_loop.corners(LIMITS).items():
            header, guides = model_header(*point), schematic.guides(table, mixer, corner)
            for loop in LOOPS:
                jobs[(loop, corner)] = (Path(args.runs) / corner / loop, header, guides)

        # Run every loop and corner side by side, one thread a run
        print(f"clarm.study.mixer_loops: {len(jobs)} runs on {args.workers} workers", flush=True)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {key: pool.submit(run_loop, folder, key[0], key[1], header, guides, text)
                       for key, (folder, header, guides) in jobs.items()}
            results = {}
            for key, future in futures.items():
                results[key] = future.result()
                print(f"{key[0]} loop at {key[1]}: phase margin {results[key]['phase_margin_deg']:.1f} deg",
                      flush=True)
        write_results(args.out, results, text)
        found = read_mixer_loops(text, args.out)
    except (DeviceError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in mixer_loop_table(found):
        print(line)
    for loop, corner, value in mixer_loop_misses(found):
        print(f"MISSED: the {loop} loop keeps {value:.1f} deg at {corner}, against {MIXER_LOOP_MINIMUM_DEG:g}")
    print(f"clarm.study.mixer_loops: wrote {args.out} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
