"""Shared test fixtures."""

import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from clarm import sizing
from clarm.layout.build import build_cell
from clarm.layout.magic import magicrc
from clarm.netlist.render import render

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "sizing" / "primitives.yaml"

EXTRACT = """\
# Extract one cell with Magic's own extraction
load {cell}
extract all
ext2spice lvs
ext2spice -o {cell}.extracted.spice
puts EXTRACT_DONE
quit -noprompt
"""


def extract(cell, build):
    """Extract a built cell with Magic; return the netlist text."""
    folder = Path(build) / "mag" / cell
    script = folder / "extract.tcl"
    script.write_text(EXTRACT.format(cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "EXTRACT_DONE" not in result.stdout:
        raise RuntimeError(f"extraction of {cell} failed, log {folder / 'extract.log'}")
    return (folder / f"{cell}.extracted.spice").read_text()


def build_and_extract(cell, sizes, build):
    build_cell(cell, sizes, build)
    return cell, extract(cell, build)


@pytest.fixture(scope="session")
def rings(tmp_path_factory):
    """The guard-ring cells of the sizing file: sizes, schematic and Magic extraction."""
    build = tmp_path_factory.mktemp("build")
    cells = {cell: sizes for cell, sizes in sizing.load(SIZING).items() if sizes["primitive"] == "guard_ring"}
    workers = max(1, min(len(cells), os.cpu_count() or 1))
    print(f"\nbuilding and extracting {len(cells)} rings on {workers} workers")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(build_and_extract, cell, sizes, build) for cell, sizes in cells.items()]
        extracted = dict(future.result() for future in futures)
    return {cell: {"sizes": sizes, "schematic": render(cell, sizes), "extracted": extracted[cell]}
            for cell, sizes in cells.items()}


def devices(netlist):
    """Devices of a flat SPICE netlist as (model, w, l, gate, {drain, source}, bulk) tuples."""
    found = []
    for line in netlist.splitlines():
        if not line.upper().startswith("X"):
            continue
        tokens = line.split()
        models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"unparsed device line: {line}")
        index = models[0]
        nets = tokens[1:index]
        if len(nets) != 4:
            raise ValueError(f"device line with {len(nets)} terminals: {line}")
        params = {}
        for token in tokens[index + 1:]:
            match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", token)
            if not match:
                raise ValueError(f"unparsed parameter {token} in: {line}")
            params[match.group(1).lower()] = float(match.group(2))
        drain, gate, source, bulk = nets
        found.append((tokens[index], round(params["w"], 4), round(params["l"], 4),
                      gate, frozenset((drain, source)), bulk))
    return found


def ports(netlist, cell):
    """Port names of the netlist's .subckt line for cell."""
    for line in netlist.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tokens[2:]
    raise ValueError(f"no .subckt line for {cell}")
