"""Device data from ngspice DC sweeps.

    python3 -m clarm.analysis.devices generate OUT.csv --workers N [--timeout S] [--runs FOLDER]

The generator sweeps sky130_fd_pr__nfet_01v8, sky130_fd_pr__nfet_01v8_lvt
and sky130_fd_pr__pfet_01v8 at the process sections tt, ss and ff of the
kit's library, each at -40, 27 and 125 C. One ngspice run covers one device
at one section and temperature, with one instance of W = 5 um (nf = 1) at
each gate length of 0.15, 0.5 and 1.0 um. Source and bulk sit at the rail.
The run sweeps the gate at each drain voltage VDS (pfet VSD) of 0.10, 0.15,
0.20, 0.25, 0.30, 0.40, 0.50, 0.70, 0.90, 1.20 and 1.50 V, and 1 mV above
and below each. The table holds VGS (pfet VSG) from 0.20 V to 1.50 V in
50 mV steps at each drain voltage, and for each point ID/W in A/um, gm/ID
and gds/ID in 1/V, written to 7 significant digits.

The rail is ground for the pfet too, with its gate and drain below it. The
model has no node to the substrate, so only the differences count, and a
rail at 1.8 V costs the digits of the currents below 1 fA at the low end of
the pfet's sweep, where gds came out negative.

gm and gds are central differences of the terminal current over 1 mV of a
fine sweep, not the operating-point values of the kit's BSIM instance. The
kit's subcircuit gives that instance source and drain diffusion resistances
of its own (about 13 ohm in an nfet and 44 ohm in the pfet at W = 5 um), and
the instance reports gm and gds at its inner nodes. The terminal values are
what a circuit of the same device sees. The two agree within 1 % in moderate
inversion, and the instance's gm and gds read up to 8 % high at the strong
end of the sweep (ff, -40 C, L = 0.15 um, VGS = 1.5 V). The test suite
checks the agreement at one point. The current is
read at the source, so that the drain junction's gmin and GIDL stay out of it.

Each run has its own folder with a .spiceinit that pins ngspice to one
thread, HOME in that folder, a fixed seed and a time-out. A run that fails,
times out, writes a missing, non-finite or unparsed value, or sweeps at the
wrong temperature or drain voltage stops the generator with a one-line
reason, and no table is written.

DeviceTable.load reads a table back and refuses a missing file, a missing
column, a garbled or non-finite value, a missing combination and a
combination that lacks one of the drain voltages. Its method at() returns
ID/W, gm/ID, gds/ID and VGS at a given VGS or gm/ID and a given VDS, 0.9 V
unless the caller gives one. It interpolates linearly between the two
neighbouring drain voltages and then along the sweep, with ID/W
interpolated in its logarithm, since it grows exponentially below
threshold. A VDS outside 0.10 to 1.50 V fails. A gm/ID lookup refuses a
value outside the sweep's range of gm/ID. Where the sweep passes the value
more than once, it returns the point at the highest VGS. gm/ID does not fall
steadily in every curve. In the short pfet leakage lifts it at the low end
of the sweep, and the cold pfet's model gives it a second small peak near
VSG = 1.0 V.
"""

import argparse
import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Swept devices, process sections, temperatures in C and gate lengths in um
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
SECTIONS = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)
LENGTHS = (0.15, 0.5, 1.0)

# Device size in um
WIDTH = 5.0
FINGERS = 1

# Table drain voltages in V, and the one that a lookup takes unless told
VDS_POINTS = (0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.50, 0.70, 0.90, 1.20, 1.50)
DEFAULT_VDS = 0.9

# Table points, VGS from 0.20 V to 1.50 V in 50 mV steps
VGS_POINTS = tuple(round(0.20 + 0.05 * index, 2) for index in range(27))

# Fine sweep of 1 mV steps, one step beyond each end for the central differences
STEP = 0.001
FINE_START = VGS_POINTS[0] - STEP
FINE_STOP = VGS_POINTS[-1] + STEP
FINE_COUNT = int(round((FINE_STOP - FINE_START) / STEP)) + 1
FINE_SPACING = int(round(0.05 / STEP))

# Table columns in order
COLUMNS = ("device", "section", "temperature_c", "length_um", "vds_v",
           "vgs_v", "id_w_a_per_um", "gm_id_per_v", "gds_id_per_v")
NUMBER_COLUMNS = COLUMNS[2:]

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
TIMEOUT_SECONDS = 600
DONE = "DEVICES_DONE"

# Drain voltage offsets of the three sweeps at each table drain voltage
OFFSETS = {"low": -STEP, "middle": 0.0, "high": STEP}


class DeviceError(Exception):
    """A sweep, a direct run or a table is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Point:
    """One bias point of a device: VGS in V, ID/W in A/um, gm/ID and gds/ID in 1/V."""
    vgs: float
    id_w: float
    gm_id: float
    gds_id: float


def is_pfet(device):
    """True for a p-channel device."""
    return device.startswith("pfet")


def label(device, section, temperature, length=None):
    """Short name of a combination for messages."""
    text = f"{device} {section} {temperature:g} C"
    return text if length is None else f"{text} L = {length:g} um"


def drive(device, name, node, base, value):
    """A voltage source that holds node value volts from base in the device's drive direction."""
    # Flip the nodes for the pfet, whose gate and drain sit below its source
    if is_pfet(device):
        return f"V{name} {base} {node} {value}"
    return f"V{name} {node} {base} {value}"


def deck_head(device, section, temperature, title):
    """Library, options, temperature and rail of a deck."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    library = os.path.join(root, LIBRARY)
    if not os.path.isfile(library):
        raise DeviceError(f"kit library {library} is missing")
    return "\n".join([
        f"* {title}",
        f'.lib "{library}" {section}',
        "",
        "* Pin the seed, although the process sections switch mismatch off",
        ".option seed=1",
        "",
        "* Tighten the tolerance, since gm and gds come from 1 mV differences",
        ".option reltol=1e-6",
        "",
        f".temp {temperature:g}",
        "BTEMPERATURE temperature 0 v = temper",
        "VRAIL rail 0 0",
        ""])


def sweep_file(vds, offset):
    """Name of the sweep file at one table drain voltage and offset, such as vds_250mv_low.txt."""
    return f"vds_{round(vds * 1e3):d}mv_{offset}.txt"


def sweep_deck(device, section, temperature):
    """Deck of one run: every length at one section and temperature, three fine sweeps a drain voltage."""
    lines = [deck_head(device, section, temperature,
                       f"{label(device, section, temperature)}: DC sweeps for clarm.analysis.devices")]

    # Gate and drain drives
    lines.append(drive(device, "GATE", "gate", "rail", 0))
    lines.append(drive(device, "DRAIN", "drain", "rail", DEFAULT_VDS))

    # One device a length, each with an ammeter at its source
    for index, length in enumerate(LENGTHS):
        lines.append(drive(device, f"SOURCE{index}", f"source{index}", "rail", 0))
        lines.append(f"X{index} drain gate source{index} rail sky130_fd_pr__{device} "
                     f"W={WIDTH:g} L={length:g} nf={FINGERS}")

    # Sweep the gate at each drain voltage and 1 mV either side
    currents = " ".join(f"current{index}" for index in range(len(LENGTHS)))
    sign = "-1" if is_pfet(device) else "1"
    lines += ["", ".control", "set numdgt=12", "set wr_vecnames", "set wr_singlescale"]
    for vds in VDS_POINTS:
        for offset, step in OFFSETS.items():
            lines.append(f"alter VDRAIN dc = {vds + step:.4f}")
            lines.append(f"dc VGATE {FINE_START:.4f} {FINE_STOP:.4f} {STEP}")
            lines.append("let temperature_c = v(temperature)")
            lines.append(f"let drain_v = {sign} * (v(drain) - v(rail))")
            for index in range(len(LENGTHS)):
                lines.append(f"let current{index} = i(vsource{index})")
            lines.append(f"wrdata {sweep_file(vds, offset)} temperature_c drain_v {currents}")
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, deck, name, timeout):
    """Run one deck in batch mode in its own folder; return the printed output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DeviceError("ngspice is not on PATH")

    # Pin ngspice to one thread and the kit's compatibility mode
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), SPICE_USERINIT_DIR=str(folder))

    # Run the deck
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeviceError(f"ngspice ran past {timeout:g} s on {name}") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)

    # Reject a failed run
    log = folder / "ngspice.log"
    if result.returncode != 0:
        raise DeviceError(f"ngspice exit {result.returncode} on {name}, log {log}")
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise DeviceError(f"ngspice error on {name}: {errors[0]}, log {log}")
    if DONE not in result.stdout:
        raise DeviceError(f"ngspice stopped before the end of {name}, log {log}")
    return output


def parse_number(text, where):
    """A finite float, or a one-line error that names the place."""
    try:
        value = float(text)
    except ValueError:
        raise DeviceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DeviceError(f"{where}: {text!r} is not finite")
    return value


def read_sweep(path, names):
    """Columns of one wrdata file as arrays, with the sweep checked against the fine grid."""
    if not path.is_file():
        raise DeviceError(f"{path}: sweep file is missing")
    lines = path.read_text().splitlines()
    header = ["v-sweep", *names]

    # Check the header and the row count
    if not lines or lines[0].split() != header:
        raise DeviceError(f"{path}: header is not {' '.join(header)}")
    rows = lines[1:]
    if len(rows) != FINE_COUNT:
        raise DeviceError(f"{path}: {len(rows)} rows, expected {FINE_COUNT}")

    # Read every value
    table = np.empty((FINE_COUNT, len(header)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DeviceError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        for column, text in enumerate(fields):
            table[number - 2, column] = parse_number(text, f"{path} line {number} {header[column]}")

    # Check the sweep points
    expected = FINE_START + STEP * np.arange(FINE_COUNT)
    worst = np.max(np.abs(table[:, 0] - expected))
    if worst > 1e-9:
        raise DeviceError(f"{path}: sweep is off the {STEP * 1e3:g} mV grid by {worst:.3g} V")
    return {name: table[:, column] for column, name in enumerate(header)}


def sweep_rows(device, section, temperature, folder, timeout=TIMEOUT_SECONDS):
    """Run one device at one section and temperature; return its table rows for every length."""
    name = label(device, section, temperature)
    run_ngspice(folder, sweep_deck(device, section, temperature), name, timeout)

    # Read the three sweeps at each drain voltage and check their bias
    names = ["temperature_c", "drain_v", *(f"current{index}" for index in range(len(LENGTHS)))]
    sweeps = {}
    for vds in VDS_POINTS:
        for offset, step in OFFSETS.items():
            path = folder / sweep_file(vds, offset)
            sweep = read_sweep(path, names)
            if np.max(np.abs(sweep["temperature_c"] - temperature)) > 1e-9:
                raise DeviceError(f"{name}: {path.name} ran at {sweep['temperature_c'][0]:g} C")
            if np.max(np.abs(sweep["drain_v"] - (vds + step))) > 1e-9:
                raise DeviceError(f"{name}: {path.name} ran at VDS {sweep['drain_v'][0]:.6f} V")
            sweeps[vds, offset] = sweep

    # Take the table points and their neighbours
    points = 1 + FINE_SPACING * np.arange(len(VGS_POINTS))
    rows = []
    for index, length in enumerate(LENGTHS):
        for vds in VDS_POINTS:
            current = {offset: sweeps[vds, offset][f"current{index}"] for offset in OFFSETS}
            if np.min(current["middle"]) <= 0:
                raise DeviceError(f"{label(device, section, temperature, length)} VDS {vds:g} V: "
                                  "current is not positive")

            # Differentiate the terminal current
            vgs = sweeps[vds, "middle"]["v-sweep"]
            drain = current["middle"][points]
            gm = (current["middle"][points + 1] - current["middle"][points - 1]) / (vgs[points + 1] - vgs[points - 1])
            gds = (current["high"][points] - current["low"][points]) / (OFFSETS["high"] - OFFSETS["low"])
            for vgs_point, value, gm_value, gds_value in zip(VGS_POINTS, drain, gm, gds):
                rows.append((device, section, temperature, length, vds, vgs_point,
                             value / WIDTH, gm_value / value, gds_value / value))
    return rows


def format_row(row):
    """Text fields of one table row."""
    device, section, temperature, length, vds, vgs, id_w, gm_id, gds_id = row
    return [device, section, f"{temperature:g}", f"{length:g}", f"{vds:g}", f"{vgs:.2f}",
            f"{id_w:.6e}", f"{gm_id:.7g}", f"{gds_id:.7g}"]


def generate(out, workers, timeout=TIMEOUT_SECONDS, runs=Path("build/devices")):
    """Run every sweep on a pool of workers and write the table; return the row count."""
    if workers < 1:
        raise DeviceError(f"worker count {workers} is not a positive count")
    combinations = list(itertools.product(DEVICES, SECTIONS, TEMPERATURES))
    print(f"sweeping {len(combinations)} runs of {len(LENGTHS)} lengths at {len(VDS_POINTS)} drain voltages "
          f"on {workers} workers, runs in {runs}", flush=True)

    # Run the sweeps, each in its own folder, and stop at the first failure
    results = {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for device, section, temperature in combinations:
            folder = runs / f"{device}_{section}_{temperature:g}c"
            if folder.exists():
                shutil.rmtree(folder)
            future = pool.submit(sweep_rows, device, section, temperature, folder, timeout)
            futures[future] = (device, section, temperature)
        try:
            for future in as_completed(futures):
                key = futures[future]
                results[key] = future.result()
                print(f"{label(*key)}: {len(results[key])} points, "
                      f"{len(results)} of {len(combinations)} runs, {time.monotonic() - started:.1f} s", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # Write the table in a fixed order, then move it into place
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    with partial.open("w", newline="") as stream:
        stream.write(f"# Generated by clarm.analysis.devices: python3 -m clarm.analysis.devices generate {out}\n")
        stream.write(f"# W = {WIDTH:g} um, nf = {FINGERS}, gm and gds are central differences over "
                     f"{STEP * 1e3:g} mV, pfet rows hold VSG, VSD and the current out of the drain\n")
        stream.write(f"# VDS {', '.join(f'{vds:.2f}' for vds in VDS_POINTS)} V\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        count = 0
        for key in combinations:
            for row in results[key]:
                writer.writerow(format_row(row))
                count += 1
    partial.replace(out)
    print(f"wrote {count} points to {out}, {out.stat().st_size} bytes, {time.monotonic() - started:.1f} s")
    return count


def key_of(device, section, temperature, length):
    """Dictionary key of a combination, with the numbers rounded as the table writes them."""
    return (device, section, round(float(temperature), 6), round(float(length), 6))


class DeviceTable:
    """Device data of a table written by the generator, with lookups along each sweep and between drain voltages."""

    def __init__(self, curves, path):
        # Each curve is an array of drain voltage, VGS point and column VGS, ID/W, gm/ID, gds/ID
        self.curves = curves
        self.path = path

    @classmethod
    def load(cls, path):
        """Read and check a table; every combination of the generator must be there at every drain voltage."""
        path = Path(path)
        if not path.is_file():
            raise DeviceError(f"{path}: table is missing")

        # Skip the leading comments and check the header
        lines = path.read_text().splitlines()
        first = 0
        while first < len(lines) and lines[first].startswith("#"):
            first += 1
        if first == len(lines):
            raise DeviceError(f"{path}: no header")
        header = next(csv.reader([lines[first]]))
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise DeviceError(f"{path}: missing column {', '.join(missing)}")
        if len(header) != len(set(header)) or len(header) != len(COLUMNS):
            raise DeviceError(f"{path}: header is not {','.join(COLUMNS)}")

        # Read the rows, grouped by combination and drain voltage
        rows = {}
        for number, fields in enumerate(csv.reader(lines[first + 1:]), start=first + 2):
            if len(fields) != len(header):
                raise DeviceError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
            row = dict(zip(header, fields))
            values = {name: parse_number(row[name], f"{path} line {number} {name}") for name in NUMBER_COLUMNS}
            key = key_of(row["device"], row["section"], values["temperature_c"], values["length_um"])
            vds = values["vds_v"]
            if not any(abs(vds - point) <= 1e-9 for point in VDS_POINTS):
                raise DeviceError(f"{path} line {number}: VDS {vds:g} V is not one of the table's drain voltages")
            for name in ("id_w_a_per_um", "gm_id_per_v", "gds_id_per_v"):
                if values[name] <= 0:
                    raise DeviceError(f"{path} line {number}: {name} {values[name]:g} is not positive")
            rows.setdefault(key, {}).setdefault(round(vds, 6), []).append(
                (values["vgs_v"], values["id_w_a_per_um"], values["gm_id_per_v"], values["gds_id_per_v"]))

        # Require every combination with the whole sweep at every drain voltage
        curves = {}
        for device, section, temperature, length in itertools.product(DEVICES, SECTIONS, TEMPERATURES, LENGTHS):
            key = key_of(device, section, temperature, length)
            name = label(device, section, temperature, length)
            if key not in rows:
                raise DeviceError(f"{path}: no rows for {name}")
            sweeps = rows.pop(key)
            stack = []
            for vds in VDS_POINTS:
                if round(vds, 6) not in sweeps:
                    raise DeviceError(f"{path}: {name} lacks VDS = {vds:g} V")
                curve = np.array(sorted(sweeps[round(vds, 6)]))
                if len(curve) != len(VGS_POINTS) or np.max(np.abs(curve[:, 0] - VGS_POINTS)) > 1e-9:
                    raise DeviceError(f"{path}: {name} at VDS = {vds:g} V does not hold the VGS points "
                                      "0.20 to 1.50 V once each")
                stack.append(curve)
            curves[key] = np.stack(stack)
        if rows:
            extra = sorted(rows)[0]
            raise DeviceError(f"{path}: unexpected combination {label(*extra)}")
        return cls(curves, path)

    def sweep(self, device, section, temperature, length, vds=DEFAULT_VDS):
        """Points of one device along VGS at a given VDS, interpolated between the neighbouring drain voltages."""
        name = label(device, section, temperature, length)
        curves = self.curves.get(key_of(device, section, temperature, length))
        if curves is None:
            raise DeviceError(f"{self.path}: no rows for {name}")
        low, high = VDS_POINTS[0], VDS_POINTS[-1]
        if not (math.isfinite(vds) and low <= vds <= high):
            raise DeviceError(f"VDS {vds:g} V is outside {low:g} to {high:g} V for {name}")

        # Return a table drain voltage as written
        if vds in VDS_POINTS:
            return curves[VDS_POINTS.index(vds)].copy()

        # Blend the two neighbours, with ID/W in its logarithm
        index = int(np.searchsorted(VDS_POINTS, vds, side="right")) - 1
        fraction = (vds - VDS_POINTS[index]) / (VDS_POINTS[index + 1] - VDS_POINTS[index])
        below, above = curves[index], curves[index + 1]
        blend = below + fraction * (above - below)
        blend[:, 1] = np.exp(np.log(below[:, 1]) + fraction * (np.log(above[:, 1]) - np.log(below[:, 1])))
        return blend

    def at(self, device, section, temperature, length, *, gm_id=None, vgs=None, vds=DEFAULT_VDS):
        """Point of one device at a given gm/ID or VGS and a given VDS, interpolated along its sweep."""
        if (gm_id is None) == (vgs is None):
            raise DeviceError("give exactly one of gm_id and vgs")
        curve = self.sweep(device, section, temperature, length, vds)
        name = f"{label(device, section, temperature, length)} at VDS = {vds:g} V"

        # Find the segment and the fraction along it
        if vgs is not None:
            low, high = curve[0, 0], curve[-1, 0]
            if not (math.isfinite(vgs) and low <= vgs <= high):
                raise DeviceError(f"VGS {vgs:g} V is outside {low:g} to {high:g} V for {name}")
            index = min(int(np.searchsorted(curve[:, 0], vgs, side="right")) - 1, len(curve) - 2)
            fraction = (vgs - curve[index, 0]) / (curve[index + 1, 0] - curve[index, 0])
        else:
            values = curve[:, 2]
            low, high = float(np.min(values)), float(np.max(values))
            if not (math.isfinite(gm_id) and low <= gm_id <= high):
                raise DeviceError(f"gm/ID {gm_id:g} 1/V is outside {low:g} to {high:g} 1/V for {name}")

            # Take the highest segment that holds the value
            inside = (np.minimum(values[:-1], values[1:]) <= gm_id) & (gm_id <= np.maximum(values[:-1], values[1:]))
            index = int(np.nonzero(inside)[0][-1])
            span = values[index + 1] - values[index]
            fraction = 0.0 if span == 0 else (gm_id - values[index]) / span

        # Interpolate, with ID/W in its logarithm
        below, above = curve[index], curve[index + 1]

        def between(column):
            return below[column] + fraction * (above[column] - below[column])
        id_w = math.exp(math.log(below[1]) + fraction * (math.log(above[1]) - math.log(below[1])))
        return Point(vgs=between(0), id_w=id_w, gm_id=between(2), gds_id=between(3))


def direct_deck(device, section, temperature, length, *, current=None, vgs=None, vds=DEFAULT_VDS):
    """Deck of one operating point at a given drain current or VGS, with its neighbours for differences."""
    if (current is None) == (vgs is None):
        raise DeviceError("give exactly one of current and vgs")
    bias = f"{current:g} A" if vgs is None else f"VGS = {vgs:g} V"
    lines = [deck_head(device, section, temperature,
                       f"{label(device, section, temperature, length)}: one operating point at {bias}, "
                       f"VDS = {vds:g} V")]
    model = f"sky130_fd_pr__{device} W={WIDTH:g} L={length:g} nf={FINGERS}"

    # Hold the gate, or servo it so that the drain of A sits at VDS with the given current
    if vgs is not None:
        lines.append(drive(device, "GATEFIXED", "gate", "rail", vgs))
        drain_a = "drain"
    else:
        lines.append(drive(device, "REFERENCE", "reference", "rail", vds))
        if is_pfet(device):
            lines.append(f"IDRAIN drainservo 0 {current:.12e}")
        else:
            lines.append(f"IDRAIN 0 drainservo {current:.12e}")
        lines.append("EGATE gate 0 drainservo reference 1e6")
        drain_a = "drainservo"

    # Device A at the bias, B and C 1 mV up and down in gate, D and E 1 mV up and down in drain
    lines.append(drive(device, "DRAIN", "drain", "rail", vds))
    lines.append(drive(device, "GATEUP", "gateup", "gate", STEP))
    lines.append(drive(device, "GATEDOWN", "gatedown", "gate", -STEP))
    lines.append(drive(device, "DRAINUP", "drainup", "drain", STEP))
    lines.append(drive(device, "DRAINDOWN", "draindown", "drain", -STEP))
    for name, drain, gate in (("A", drain_a, "gate"), ("B", "drain", "gateup"), ("C", "drain", "gatedown"),
                              ("D", "drainup", "gate"), ("E", "draindown", "gate")):
        lines.append(drive(device, f"SOURCE{name}", f"source{name}", "rail", 0))
        lines.append(f"X{name} {drain} {gate} source{name} rail {model}")

    # Print the point
    instance = f"@m.xa.msky130_fd_pr__{device}"
    sign = "-1" if is_pfet(device) else "1"
    lines += ["", ".control", "set numdgt=12", "op",
              f"let vgs_v = {sign} * (v(gate) - v(rail))",
              f"let vds_v = {sign} * (v({drain_a}) - v(rail))",
              "let temperature_c = v(temperature)",
              "let id_a = i(vsourcea)",
              f"let op_id_a = abs({instance}[id])",
              f"let op_gm = {instance}[gm]",
              f"let op_gds = {instance}[gds]",
              f"let gm = (i(vsourceb) - i(vsourcec)) / {2 * STEP}",
              f"let gds = (i(vsourced) - i(vsourcee)) / {2 * STEP}",
              "print temperature_c vgs_v vds_v id_a op_id_a",
              "print op_gm op_gds gm gds",
              f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


DIRECT_FIELDS = ("temperature_c", "vgs_v", "vds_v", "id_a", "op_id_a", "op_gm", "op_gds", "gm", "gds")


def parse_printed(output, fields):
    """Values of the printed lines 'name = value', each of the fields exactly once."""
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
    values = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in fields:
            continue
        match = pattern.match(line)
        if not match:
            raise DeviceError(f"unparsed line: {line.strip()!r}")
        name = match.group(1)
        if name in values:
            raise DeviceError(f"{name} printed twice")
        values[name] = parse_number(match.group(2), name)
    missing = [name for name in fields if name not in values]
    if missing:
        raise DeviceError(f"missing printed value {', '.join(missing)}")
    return values


def operating_point(device, section, temperature, length, folder, *, current=None, vgs=None, vds=DEFAULT_VDS,
                    timeout=120):
    """One device at a given current or VGS and a given VDS: op values of the instance and terminal differences."""
    name = label(device, section, temperature, length)
    deck = direct_deck(device, section, temperature, length, current=current, vgs=vgs, vds=vds)
    output = run_ngspice(Path(folder), deck, name, timeout)
    values = parse_printed(output, DIRECT_FIELDS)

    # Check that the point ran where it was asked
    if abs(values["temperature_c"] - temperature) > 1e-9:
        raise DeviceError(f"{name}: ran at {values['temperature_c']:g} C")
    if abs(values["vds_v"] - vds) > 1e-5:
        raise DeviceError(f"{name}: VDS {values['vds_v']:.6f} V, expected {vds:g} V")
    if vgs is not None and abs(values["vgs_v"] - vgs) > 1e-9:
        raise DeviceError(f"{name}: VGS {values['vgs_v']:.6f} V, expected {vgs:g} V")
    if current is not None and not math.isclose(values["id_a"], current, rel_tol=1e-6):
        raise DeviceError(f"{name}: drain current {values['id_a']:.6e} A, expected {current:.6e} A")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clarm.analysis.devices",
                                     description="Device data from ngspice DC sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("generate", help="run the sweeps and write the table")
    command.add_argument("out", type=Path, help="table to write, a CSV file")
    command.add_argument("--workers", type=int, required=True, help="count of ngspice runs at once")
    command.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds a run may take")
    command.add_argument("--runs", type=Path, default=Path("build/devices"), help="folder of the run folders")
    arguments = parser.parse_args(argv)

    # Generate, and fail with one line
    try:
        generate(arguments.out, arguments.workers, arguments.timeout, arguments.runs)
    except DeviceError as error:
        print(f"devices: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
