"""Runs of the studies.

Each study runs its decks in folders of their own, one ngspice thread a run.
model_header() gives the kit's model files of a corner as signoff includes
them, run_deck() runs one deck with a .spiceinit that pins ngspice to one
thread and returns its output and core time, and figures_of() reads the
"name = number" lines that a deck or a post script prints.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from clarm.results import CheckError

# Kit files of each corner, as signoff includes them
FET = {"tt": "tt", "ss": "ss", "ff": "ff"}
RESCAP = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
          "low": ("low", "res_low__cap_low")}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT_SECONDS = 1800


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
