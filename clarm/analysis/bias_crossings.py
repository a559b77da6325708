"""Crossings of the bias block's dc bench.

    python3 -m clarm.analysis.bias_crossings [--runs build/bias_crossings] [--workers N]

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
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clarm import sizing
from clarm.analysis.schematic import CheckError, model_header, netlist_figures, run_deck, write_netlist_figures
from clarm.netlist.render import render_block

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "sizing" / "bias.yaml"
LIMITS = ROOT / "signoff" / "bias.limits.toml"
DECK = ROOT / "benches" / "bias_dc.sp"
STARTUP = ROOT / "benches" / "bias_startup.sp"
RAMPS = ("1u", "100u")
RESULTS = ROOT / "clarm" / "analysis" / "data" / "bias_crossings.csv"
GENERATOR = "python3 -m clarm.analysis.bias_crossings"

CROSSINGS = {"slow_cold": ("ss", "high", 1.62, -40.0), "fast_hot": ("ff", "low", 1.62, 125.0),
             "fast_high_cold": ("ff", "high", 1.62, -40.0), "fast_high_hot": ("ff", "high", 1.62, 125.0),
             "slow_low_cold": ("ss", "low", 1.62, -40.0), "slow_low_hot": ("ss", "low", 1.62, 125.0)}

# Figures of the benches and the limit rows that hold them
FIGURES = {"dvbe_ratio": "dvbe_ratio", "line_reg_pct": "line_regulation", "idd_ua": "supply_current",
           "settle_1u_us": "startup", "settle_100u_us": "startup"}


def limits(path=LIMITS):
    """The bounds of the dc bench's rows, by figure name."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    found = {}
    for figure, row in FIGURES.items():
        matches = [spec for spec in rows if spec["name"] == row]
        if not matches:
            raise CheckError(f"{Path(path).name} holds no row {row}")
        found[figure] = (matches[0].get("min", -math.inf), matches[0].get("max", math.inf))
    return found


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


def write_results(path, results, text):
    write_netlist_figures(path, text, "crossing,figure,value", results, FIGURES, GENERATOR)


def read_results(text, path=RESULTS):
    """The committed figures by (crossing, figure); refuse a missing or garbled file or another netlist's."""
    return netlist_figures(path, text, "crossing,figure,value", CROSSINGS, FIGURES, GENERATOR)


def misses(found, bounds):
    """Every (crossing, figure, value) outside its row's bounds."""
    return [(name, figure, found[(name, figure)]) for name in CROSSINGS for figure, (low, high) in bounds.items()
            if not low <= found[(name, figure)] <= high]


def table_lines(found):
    lines = ["| Crossing | Devices | Resistors | Supply | Temperature | dvbe_ratio | line_reg_pct | idd_ua | "
             "settle_us, 1 us ramp | settle_us, 100 us ramp |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, (section, resistor_corner, supply, temperature) in CROSSINGS.items():
        lines.append(f"| {name} | {section} | {resistor_corner} | {supply:g} V | {temperature:g} C | "
                     f"{found[(name, 'dvbe_ratio')]:.4f} | {found[(name, 'line_reg_pct')]:.3f} % | "
                     f"{found[(name, 'idd_ua')]:.2f} uA | {found[(name, 'settle_1u_us')]:.3f} us | "
                     f"{found[(name, 'settle_100u_us')]:.3f} us |")
    return lines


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
