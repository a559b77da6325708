"""Saturation margins of the bias block.

    python3 -m clarm.study.bias_margins [--runs build/bias_margins] [--workers N]

The command runs the operating point of the bias block's schematic with the
dc bench's loads at the three corners of the specification and at 1.62,
1.80 and 1.98 V, nine runs in all. At each point it reads, for one finger
of every transistor that the bias means to be saturated, VDS and VDSAT as
the kit's BSIM4 model gives them, both in the device's own sense, so a pfet
reads positive. The margin is VDS - VDSAT, and every margin must be at least
0.1 V. The start-up devices are switches and are left out.

Each run has its own folder with a .spiceinit that pins ngspice to one
thread. The command writes clarm/analysis/data/bias_margins.csv, tied to
the rendered netlist by its SHA-256, and make sizing puts the table into
the bias's design notes. It exits 1 on a run that fails or prints no
figure, and exits 2 when a margin misses.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clarm import sizing
from clarm.netlist.render import render_block
from clarm.results import (MARGIN_MINIMUM, MARGIN_POINTS, MARGINS_FILE, MARGINS_GENERATOR, CheckError, margin_misses,
                           margin_table, read_margins, saturated_devices, write_margins)
from clarm.study.runs import figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "sizing" / "bias.yaml"
BENCH = ROOT / "benches" / "bias_dc.sp"


def netlist():
    """The bias block's netlist, rendered as make netlists renders it."""
    text = render_block(sizing.read_yaml(SIZING, "sizing file"), sizing.load(SIZING))
    if text is None:
        raise CheckError("templates/bias.spice.j2 is missing")
    return text


def bench_circuit(path=BENCH):
    """The dc bench's circuit and options without its title and control section."""
    text = Path(path).read_text()
    body, found, _ = text.split("\n", 1)[1].partition("\n.control")
    if not found:
        raise CheckError(f"{Path(path).name} holds no .control section")
    return body + "\n"


def control(devices):
    """A control section that runs op and echoes each device's VDS and VDSAT."""
    lines = [".control", "* Take the dc bench's way to the operating point", "optran 0 0 1 0 0 0", "op"]
    for index, (_, vector) in enumerate(devices):
        for quantity in ("vds", "vdsat"):
            lines += [f"let {quantity}_{index} = @{vector}[{quantity}]",
                      f'echo "{quantity}_{index} = $&{quantity}_{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_point(folder, point, text, devices):
    """Run one corner and supply; return each device's margin in V by label."""
    section, resistor_corner, supply, temperature = MARGIN_POINTS[point]
    deck = model_header(section, resistor_corner, supply, temperature) + text + bench_circuit() + control(devices)
    output, _ = run_deck(folder, deck)
    names = [f"{quantity}_{index}" for index in range(len(devices)) for quantity in ("vds", "vdsat")]
    found = figures_of(output, names)
    return {label: found[f"vds_{index}"] - found[f"vdsat_{index}"] for index, (label, _) in enumerate(devices)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bias's saturation margins at three corners and supplies.")
    parser.add_argument("--runs", default="build/bias_margins")
    parser.add_argument("--out", default=str(MARGINS_FILE))
    parser.add_argument("--workers", type=int, default=min(9, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        text = netlist()
        devices = saturated_devices(text)
        print(f"{MARGINS_GENERATOR}: {len(MARGIN_POINTS)} runs of {len(devices)} devices on {args.workers} workers",
              flush=True)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {point: pool.submit(run_point, Path(args.runs) / point, point, text, devices)
                       for point in MARGIN_POINTS}
            results = {}
            for point, future in futures.items():
                results[point] = future.result()
                print(f"{point}: done", flush=True)
        write_margins(args.out, results, text)
        found = read_margins(text, args.out)
    except (CheckError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in margin_table(found, [label for label, _ in devices]):
        print(line)
    missed = margin_misses(found, MARGIN_MINIMUM)
    for label, point, value in missed:
        print(f"MISSED: {label} keeps {value:.3f} V at {point}, against {MARGIN_MINIMUM} V")
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
