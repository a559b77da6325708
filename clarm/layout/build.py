"""Build layouts from a sizing file.

For each cell the generator writes build/tcl/CELL.tcl, runs it in Magic in a
folder of its own under build/mag/, and leaves build/gds/CELL.gds and
build/lef/CELL.lef. A block's sizing file, one with the key block, builds
the block's cell instead: every subcell is drawn in the folder
build/mag/BLOCK/, where the block's script then places them, and only the
block gets a GDS and a LEF under build/. A generator fault or a failed Magic
run stops the build with a one-line error that names the cell and the log.
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from clarm import sizing
from clarm.layout.bias import NAME, bias_block
from clarm.layout.magic import LayoutError, run_magic
from clarm.layout.primitives import generate


def build_cell(cell, sizes, build):
    """Write and run one cell's Magic script; return the cell's name."""
    build = Path(build).resolve()
    for folder in ("tcl", "gds", "lef", "log", f"mag/{cell}"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    try:
        layout = generate(cell, sizes)
    except LayoutError as error:
        raise LayoutError(f"cell {cell}: {error}") from error
    script = build / "tcl" / f"{cell}.tcl"
    script.write_text(layout.to_tcl(build / "gds" / f"{cell}.gds", build / "lef" / f"{cell}.lef"))
    run_magic(script, build / "mag" / cell, build / "log" / f"{cell}.magic.log")
    return cell


def build_script(layout, folder, gds, lef, log):
    """Write and run one layout's Magic script in folder; return the cell's name."""
    script = folder / f"{layout.name}.tcl"
    script.write_text(layout.to_tcl(gds, lef))
    run_magic(script, folder, log)
    return layout.name


def build_block(path, build, jobs):
    """Draw a block's subcells side by side, then its own cell; return the block's name."""
    data = sizing.read_yaml(path, "sizing file")
    cells = sizing.load(path)
    if data.get("block") != NAME:
        raise LayoutError(f"sizing file {path}: block {data.get('block')!r} has no layout generator")
    if not isinstance(data.get("devices"), dict):
        raise LayoutError(f"sizing file {path}: key devices is missing")
    subcells, top = bias_block({"cells": cells, "devices": data["devices"]})
    build = Path(build).resolve()
    folder = build / "mag" / NAME
    folder.mkdir(parents=True, exist_ok=True)
    for kind in ("gds", "lef", "log"):
        (build / kind).mkdir(parents=True, exist_ok=True)

    # Draw the subcells first, since the block's script reads their .mag files
    with ProcessPoolExecutor(max_workers=max(jobs, 1)) as pool:
        futures = [pool.submit(build_script, layout, folder, folder / f"{name}.gds", folder / f"{name}.lef",
                               build / "log" / f"{NAME}.{name}.magic.log")
                   for name, layout in sorted(subcells.items())]
        for future in futures:
            future.result()
    build_script(top, folder, build / "gds" / f"{NAME}.gds", build / "lef" / f"{NAME}.lef",
                 build / "log" / f"{NAME}.magic.log")
    return NAME


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the layouts of a sizing file.")
    parser.add_argument("sizing")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_intermixed_args(argv)

    # Build a block's cell from a block's sizing file
    try:
        data = sizing.read_yaml(args.sizing, "sizing file")
    except sizing.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if isinstance(data, dict) and "block" in data:
        try:
            name = build_block(args.sizing, args.build, args.jobs)
        except (LayoutError, sizing.SizingError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"layout {name}: {args.build}/gds/{name}.gds")
        return 0
    try:
        cells = sizing.load(args.sizing)
    except sizing.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    unknown = sorted(set(args.cells) - set(cells))
    if unknown:
        print(f"error: cell {unknown[0]} is not in {args.sizing}", file=sys.stderr)
        return 1
    chosen = {cell: sizes for cell, sizes in cells.items() if not args.cells or cell in args.cells}
    failed = 0
    with ProcessPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        futures = {cell: pool.submit(build_cell, cell, sizes, args.build) for cell, sizes in chosen.items()}
        for cell, future in futures.items():
            try:
                future.result()
                print(f"layout {cell}: {args.build}/gds/{cell}.gds")
            except LayoutError as error:
                print(f"error: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
