"""Crossings of the bias block's dc bench.

    python3 -m clarm.study.bias_crossings [--runs build/bias_crossings] [--workers N]

The specification's corners pair slow devices with high resistors and fast
devices with low ones. The crossings run the real dc and startup benches on
the bias block's schematic where the pairing breaks or the supply is
lowest, the startup bench with the supply ramps of 1 us and 100 us:

| Crossing | Devices | Resistors and capacitors | Supply | Temperature |
| --- | --- | --- | --- | --- |
| slow_cold | ss | high | 1.62 V | -40 C |
| fast_hot | ff | low | 1.62 V | 125 C |
| fast_high_cold | ff | high | 1.62 V | -40 C |
| fast_high_hot | ff | high | 1.62 V | 125 C |
| slow_low_cold | ss | low | 1.62 V | -40 C |
| slow_low_hot | ss | low | 1.62 V | 125 C |

Each run has its own folder with a .spiceinit that pins ngspice to one
thread, and its figures come from the bench's post script. The command
writes clarm/analysis/data/bias_crossings.csv, tied to the rendered netlist
by its SHA-256, and make sizing puts the table into the bias's design notes.
A run that fails or prints no figure stops the command with exit 1.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clarm import sizing
from clarm.netlist.render import render_block
from clarm.results import (BIAS_LIMITS, CROSSING_FIGURES, CROSSINGS, CROSSINGS_FILE, CROSSINGS_GENERATOR,
                           CROSSINGS_HEADER, CheckError, bias_limits, crossing_misses, crossing_table, read_crossings,
                           write_netlist_figures)
from clarm.study.runs import model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "sizing" / "bias.yaml"
LIMITS = BIAS_LIMITS
DECK = ROOT / "benches" / "bias_dc.sp"
STARTUP = ROOT / "benches" / "bias_startup.sp"
RAMPS = ("1u", "100u")
RESULTS = CROSSINGS_FILE
GENERATOR = CROSSINGS_GENERATOR

# Figures of the benches and the limit rows that hold them
FIGURES = CROSSING_FIGURES


def netlist():
    """The bias block's netlist, rendered as make netlists renders it."""
    text = render_block(sizing.read_yaml(SIZING, "sizing file"), sizing.load(SIZING))
    if text is None:
        raise CheckError("templates/bias.spice.j2 is missing")
    return text


def run_bench(folder, name, text, bench, deck, names, ramp=None):
    """Run one bench at one crossing and its post script; return the figures of names."""
    section, resistor_corner, supply, temperature = CROSSINGS[name]
    header = model_header(section, resistor_corner, supply, temperature)
    if ramp is not None:
        header += f".param ramp={ramp}\n"
    run_deck(folder, header + text + deck.read_text().split("\n", 1)[1])
    post = subprocess.run([sys.executable, "-m", "clarm.measure", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise CheckError(f"clarm.measure {bench} failed at {name}: {post.stderr.strip()}")
    found = {}
    for line in post.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = sorted(set(names) - set(found))
    if missing:
        raise CheckError(f"clarm.measure {bench} printed no {', '.join(missing)} at {name}")
    return found


def run_crossing(folder, name, text):
    """Run the dc bench and the startup bench at both ramps at one crossing; return their figures."""
    found = run_bench(folder / "dc", name, text, "dc", DECK, ("dvbe_ratio", "line_reg_pct", "idd_ua"))
    for ramp in RAMPS:
        settled = run_bench(folder / f"startup_{ramp}", name, text, "startup", STARTUP, ("settle_us",), ramp)
        found[f"settle_{ramp}_us"] = settled["settle_us"]
    return found


def limits(path=LIMITS):
    """The bounds of the dc bench's rows, by figure name."""
    return bias_limits(path)


def write_results(path, results, text):
    write_netlist_figures(path, text, CROSSINGS_HEADER, results, FIGURES, GENERATOR)


def read_results(text, path=RESULTS):
    """The committed figures by (crossing, figure); refuse a missing or garbled file or another netlist's."""
    return read_crossings(text, path)


misses = crossing_misses
table_lines = crossing_table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bias's dc bench at the crossings.")
    parser.add_argument("--runs", default="build/bias_crossings")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        text = netlist()
        bounds = limits()
        print(f"{GENERATOR}: {len(CROSSINGS)} runs on {args.workers} workers", flush=True)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {name: pool.submit(run_crossing, Path(args.runs) / name, name, text) for name in CROSSINGS}
            results = {}
            for name, future in futures.items():
                results[name] = future.result()
                print(f"{name}: done", flush=True)
        write_results(args.out, results, text)
        found = read_results(text, args.out)
    except (CheckError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in table_lines(found):
        print(line)
    for name, figure, value in misses(found, bounds):
        print(f"MISSED: {figure} {value:.4g} at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
