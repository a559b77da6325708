"""Layout checker command.

    python3 -m clarm.check signoff/NAME.toml
    python3 -m clarm.check --gds FILE.gds --cell TOP [--groups FILE.yaml]

With a sign-off configuration the checker reads every cell of its library
from the layout path, and the matched groups of each cell from the sizing
file sizing/NAME.yaml. A library cell named by that file's key block is the
block's top, checked with the groups of every cell under the key cells and
the groups and singles under the key layout. With one GDS it checks the
cell TOP and the cells under it, with the declarations of a file that maps
cell names to {groups: ..., singles: ...} under the key cells.
"""

import argparse
import sys
import tomllib
from pathlib import Path

from clarm import sizing
from clarm.check import CheckError, Failure
from clarm.check.bipolars import find_emitters
from clarm.check.capacitors import find_plates
from clarm.check.groups import check_groups, find_gates
from clarm.check.layout import CellView, read_gds, unknown_layers
from clarm.check.resistors import find_units
from clarm.check.rings import check_ring, holds_devices


def check_cell(layout, top, declarations, report):
    """Check TOP and every cell under it that holds devices; return the failures.

    declarations maps a cell name to {"groups": {...}, "singles": {...}}.
    """
    cell = layout.cell(top)
    if cell is None:
        return report([Failure("cell_missing", top, None, "the GDS holds no cell of this name")])
    failures = report(unknown_layers(layout, cell))
    if failures:
        return failures
    missing = sorted(set(declarations) - {layout.cell(index).name for index in cell.called_cells()} - {top})
    failures += report([Failure("cell_missing", name, None, "declared cell is not under " + top)
                        for name in missing])

    # Check the top cell first, then each cell under it once
    names = [top] + sorted(layout.cell(index).name for index in cell.called_cells())
    for name in names:
        view = CellView(layout, layout.cell(name))
        if not holds_devices(view) and name not in declarations:
            continue
        found, summary = check_ring(view)
        failures += report(found, f"{name}: {summary}" if summary else None)

        # Find the units of every device kind
        devices = {}
        found = []
        for kind, finder in (("transistor", find_gates), ("resistor", find_units),
                             ("capacitor", find_plates), ("bipolar", find_emitters)):
            devices[kind], found_kind = finder(view)
            found += found_kind
        own = {kind: [unit for unit in units if unit.own] for kind, units in devices.items()}
        if found:
            # Leave the groups unjudged, since a device that cannot be traced may belong to any member
            failures += report(found, f"{name}: groups not checked, {len(found)} units not traced")
        elif name in declarations:
            found, lines = check_groups(view, declarations[name]["groups"], devices, declarations[name]["singles"])
            failures += report(found, *(f"{name} {line}" for line in lines))
        elif any(own.values()):
            first = next(units[0] for units in own.values() if units)
            counts = (f"{len(own['transistor'])} gates, {len(own['resistor'])} resistor units,"
                      f" {len(own['capacitor'])} MiM units and {len(own['bipolar'])} PNP units")
            failures += report([Failure("groups_missing", name, view.place(first.polygon.bbox()),
                                        f"the cell holds {counts} of its own and declares no matched group or single")])
    return failures


def printer(failures_seen):
    """A report function that prints lines and failures as they come."""
    def report(failures, *lines):
        for line in lines:
            if line:
                print(line, flush=True)
        for failure in failures:
            print(failure.line(), flush=True)
        failures_seen.extend(failures)
        return list(failures)
    return report


def load_config(path):
    """Cells with their layout paths and declarations from a sign-off configuration."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise CheckError(f"configuration {path} not found") from error
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"configuration {path} is not TOML: {error}") from error
    library = config.get("library", {})
    cells = library.get("cells")
    pattern = library.get("layout")
    if not cells or not pattern:
        raise CheckError(f"configuration {path} names no library cells or layout path")
    layouts = {cell: pattern for cell in cells}
    for entry in config.get("cell", []):
        if "layout" in entry and entry.get("name") in layouts:
            layouts[entry["name"]] = entry["layout"]
    sizes, block, layout = load_sizing(Path("sizing") / f"{path.stem}.yaml")
    unsized = sorted(set(cells) - set(sizes) - {block})
    if unsized:
        raise CheckError(f"cell {unsized[0]} of {path} has no entry in sizing/{path.stem}.yaml")

    # Declare each sized cell's groups, and for the block's top those of every cell under it
    jobs = []
    for cell in cells:
        if cell in sizes:
            declarations = {cell: {"groups": sizes[cell]["groups"], "singles": {}}} if "groups" in sizes[cell] else {}
        else:
            declarations = {name: {"groups": entry["groups"], "singles": {}}
                            for name, entry in sizes.items() if "groups" in entry}
            declarations.update(layout)
        jobs.append((cell, Path(layouts[cell].format(cell=cell)), declarations))
    return jobs


def load_sizing(path):
    """The sized cells, the block's name ('' for none) and the layout declarations of a sizing file."""
    sizes = sizing.load(path)
    block = sizing.read_yaml(path, "sizing file").get("block", "")
    if not isinstance(block, str):
        raise CheckError(f"sizing file {path}: key block is {block!r}, not a cell name")
    return sizes, block, sizing.load_layout(path)


def load_declarations(path):
    """Groups and singles by cell from a declaration file."""
    path = Path(path)
    data = sizing.read_yaml(path, "declaration file")
    if not isinstance(data, dict) or set(data) != {"cells"} or not isinstance(data["cells"], dict):
        raise CheckError(f"declaration file {path} holds no mapping under the one key cells")
    declarations = {}
    for cell, entry in data["cells"].items():
        try:
            declarations[cell] = sizing.check_declarations(cell, entry)
        except sizing.SizingError as error:
            raise CheckError(f"declaration file {path}: {error}") from error
    return declarations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check matched groups and guard rings in GDS.")
    parser.add_argument("config", nargs="?", help="sign-off configuration, signoff/NAME.toml")
    parser.add_argument("--gds", help="one GDS file instead of a configuration")
    parser.add_argument("--cell", help="top cell of the GDS file")
    parser.add_argument("--groups", help="declaration file of the GDS file's matched groups and singles")
    args = parser.parse_args(argv)
    if bool(args.config) == bool(args.gds) or bool(args.gds) != bool(args.cell):
        parser.error("give a configuration, or --gds with --cell")

    seen = []
    report = printer(seen)
    try:
        if args.config:
            jobs = load_config(args.config)
            print(f"clarm.check: {args.config}, {len(jobs)} cells", flush=True)
        else:
            declarations = load_declarations(args.groups) if args.groups else {}
            jobs = [(args.cell, Path(args.gds), declarations)]
            print(f"clarm.check: {args.gds}, cell {args.cell}", flush=True)
    except (CheckError, sizing.SizingError) as error:
        print(f"FAIL input: {error}", flush=True)
        return 1

    # Check each cell; an unreadable GDS or an untraceable shape fails its cell and the run goes on
    for cell, path, declarations in jobs:
        try:
            check_cell(read_gds(path), cell, declarations, report)
        except CheckError as error:
            report([Failure("input", cell, None, str(error))])

    print(f"clarm.check: {len(jobs)} cells, {len(seen)} failures", flush=True)
    return 1 if seen else 0


if __name__ == "__main__":
    sys.exit(main())
