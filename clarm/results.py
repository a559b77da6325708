"""Results files of the studies.

The studies of clarm.study write their figures into clarm/analysis/data/,
each file tied by a SHA-256 on its second line to the sizing file or the
netlist it ran. The hand model reads these files as data through this
module and imports no study's code. Every reader refuses a missing file, a
digest of another input, another header, an unparsed line and a value that
is not finite.
"""

import hashlib
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "clarm" / "analysis" / "data"

# Schematic check of the mixer's sizing file
SCHEMATIC = DATA / "schematic.csv"
SCHEMATIC_GENERATOR = "python3 -m clarm.study.schematic"
MIXER_SIZING = ROOT / "sizing" / "mixer.yaml"
SCHEMATIC_HEADER = "corner,figure,hand,schematic"

# Crossings of the bias's dc and startup benches: devices, resistors, supply and temperature
CROSSINGS = {"slow_cold": ("ss", "high", 1.62, -40.0), "fast_hot": ("ff", "low", 1.62, 125.0),
             "fast_high_cold": ("ff", "high", 1.62, -40.0), "fast_high_hot": ("ff", "high", 1.62, 125.0),
             "slow_low_cold": ("ss", "low", 1.62, -40.0), "slow_low_hot": ("ss", "low", 1.62, 125.0)}
CROSSINGS_FILE = DATA / "bias_crossings.csv"
CROSSINGS_GENERATOR = "python3 -m clarm.study.bias_crossings"
CROSSINGS_HEADER = "crossing,figure,value"
BIAS_LIMITS = ROOT / "signoff" / "bias.limits.toml"

# Figures of the bias benches and the limit rows that hold them
CROSSING_FIGURES = {"dvbe_ratio": "dvbe_ratio", "line_reg_pct": "line_regulation", "idd_ua": "supply_current",
                    "settle_1u_us": "startup", "settle_100u_us": "startup"}

# Saturation margins of the bias at the specification's corners and three supplies
MARGIN_CORNERS = {"tt": ("tt", "typical", 27.0), "ss_hot_low": ("ss", "high", 125.0),
                  "ff_cold_high": ("ff", "low", -40.0)}
MARGIN_SUPPLIES = (1.62, 1.80, 1.98)
MARGIN_POINTS = {f"{corner}_{supply:.2f}": (section, resistor_corner, supply, temperature)
                 for corner, (section, resistor_corner, temperature) in MARGIN_CORNERS.items()
                 for supply in MARGIN_SUPPLIES}
MARGINS_FILE = DATA / "bias_margins.csv"
MARGINS_GENERATOR = "python3 -m clarm.study.bias_margins"
MARGINS_HEADER = "point,device,margin_v"
MARGIN_MINIMUM = 0.1

# Start-up devices of the bias, switches by design and left out of the margins
SWITCHES = ("START_PULL", "START_SENSE", "START")


class CheckError(Exception):
    """A run that failed, timed out or printed no figure, or a results file that gives none."""


def digest(path=None, text=None):
    """SHA-256 of a file's bytes or of a text, which ties a results file to its input."""
    data = text.encode() if text is not None else Path(path).read_bytes()
    return hashlib.sha256(data).hexdigest()


def results_lines(path, kind, expected, header, rerun, error=CheckError, other=None):
    """The shown name and the numbered data lines of a results file tied to its input by a digest.

    Line 2 is "# KIND [NAME] sha256 DIGEST" and line 3 the header. Refuses a
    missing file, a missing digest, a digest other than expected, which names
    NAME or other, and another header.
    """
    path = Path(path)
    shown = path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
    if not path.is_file():
        raise error(f"results {shown} are missing; run {rerun}")
    lines = path.read_text().splitlines()
    match = re.fullmatch(rf"# {kind}(?: (\S+))? sha256 ([0-9a-f]{{64}})", lines[1] if len(lines) > 1 else "")
    if not match:
        raise error(f"{shown}: no {kind} digest on line 2")
    if match.group(2) != expected:
        raise error(f"{shown} belongs to another {other or match.group(1) or kind}; run {rerun}")
    if len(lines) < 4 or lines[2] != header:
        raise error(f"{shown}: no header {header} on line 3")
    return shown, list(enumerate(lines[3:], start=4))


def write_netlist_figures(path, text, header, results, figures, generator):
    """Write figures by name, NAME,FIGURE,VALUE a line, tied to a bias netlist text by its digest."""
    lines = [f"# Written by {generator}; do not edit.", f"# netlist sha256 {digest(text=text)}", header]
    for name, found in results.items():
        lines += [f"{name},{figure},{found[figure]:.6g}" for figure in figures]
    Path(path).write_text("\n".join(lines) + "\n")


def netlist_figures(path, text, header, names, figures, rerun):
    """Figures of a results file tied to a bias netlist text, by (name, figure).

    Each data line is NAME,FIGURE,VALUE. Refuses what results_lines refuses,
    an unparsed line, a value that is not finite, and a name or figure missing.
    """
    shown, lines = results_lines(path, "netlist", digest(text=text), header, rerun, other="bias netlist")
    found = {}
    for number, line in lines:
        fields = line.split(",")
        try:
            if len(fields) != 3 or fields[0] not in names or fields[1] not in figures:
                raise ValueError
            value = float(fields[2])
        except ValueError:
            raise CheckError(f"{shown} line {number}: unparsed line {line!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{shown} line {number}: value not finite")
        found[(fields[0], fields[1])] = value
    missing = [(name, figure) for name in names for figure in figures if (name, figure) not in found]
    if missing:
        raise CheckError(f"{shown}: no {missing[0][1]} at {missing[0][0]}")
    return found


# Schematic check

def read_schematic(path=SCHEMATIC, sizing_path=MIXER_SIZING, sizing_text=None):
    """The schematic check's results by (corner, figure) as (hand, schematic), hand None where the hand gives none.

    Refuses a missing or garbled file, and one written for another sizing
    file than sizing_path, or than sizing_text where it is given.
    """
    shown, lines = results_lines(path, "sizing", digest(sizing_path, sizing_text), SCHEMATIC_HEADER,
                                 "make sizing-check")
    found = {}
    for number, line in lines:
        fields = line.split(",")
        try:
            if len(fields) != 4:
                raise ValueError
            hand = float(fields[2]) if fields[2] else None
            value = float(fields[3])
        except ValueError:
            raise CheckError(f"{shown} line {number}: unparsed line {line!r}") from None
        if not math.isfinite(value) or (hand is not None and not math.isfinite(hand)):
            raise CheckError(f"{shown} line {number}: value not finite")
        found[(fields[0], fields[1])] = (hand, value)
    return found


SCHEMATIC_ROWS = (("input device current", "input_ua", "uA"), ("quasi device current", "quasi_ua", "uA"),
                  ("follower current", "follower_ua", "uA"), ("sink current", "sink_ua", "uA"),
                  ("switch current", "switch_ua", "uA"),
                  ("conversion gain", "gain_db", "dB"), ("IIP3", "iip3_dbm", "dBm"),
                  ("IIP2, fixed offsets", "iip2_offsets_dbm", "dBm"))


def schematic_table(found, corners):
    """Markdown rows of hand against schematic at each corner, from read_schematic()."""
    lines = ["| Figure | " + " | ".join(f"{corner} hand | {corner} schematic" for corner in corners) + " |",
             "| --- |" + " --- | --- |" * len(corners)]
    for label, key, unit in SCHEMATIC_ROWS:
        cells = []
        for corner in corners:
            hand, value = found[(corner, key)]
            bound = "at least " if found.get((corner, f"{key.removesuffix('_dbm')}_floor_limited"), (0, 0))[1] else ""
            cells += [f"{hand:.2f} {unit}", f"{bound}{value:.2f} {unit}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


# Bias crossings

def bias_limits(path=BIAS_LIMITS):
    """The bounds of the bias benches' rows, by figure name."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    found = {}
    for figure, row in CROSSING_FIGURES.items():
        matches = [spec for spec in rows if spec["name"] == row]
        if not matches:
            raise CheckError(f"{Path(path).name} holds no row {row}")
        found[figure] = (matches[0].get("min", -math.inf), matches[0].get("max", math.inf))
    return found


def read_crossings(text, path=CROSSINGS_FILE):
    """The crossings' figures by (crossing, figure); refuse a missing or garbled file or another netlist's."""
    return netlist_figures(path, text, CROSSINGS_HEADER, CROSSINGS, CROSSING_FIGURES, CROSSINGS_GENERATOR)


def crossing_misses(found, bounds):
    """Every (crossing, figure, value) outside its row's bounds."""
    return [(name, figure, found[(name, figure)]) for name in CROSSINGS for figure, (low, high) in bounds.items()
            if not low <= found[(name, figure)] <= high]


def crossing_table(found):
    """Markdown rows of the crossings' figures."""
    lines = ["| Crossing | Devices | Resistors | Supply | Temperature | dvbe_ratio | line_reg_pct | idd_ua | "
             "settle_us, 1 us ramp | settle_us, 100 us ramp |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, (section, resistor_corner, supply, temperature) in CROSSINGS.items():
        lines.append(f"| {name} | {section} | {resistor_corner} | {supply:g} V | {temperature:g} C | "
                     f"{found[(name, 'dvbe_ratio')]:.4f} | {found[(name, 'line_reg_pct')]:.3f} % | "
                     f"{found[(name, 'idd_ua')]:.2f} uA | {found[(name, 'settle_1u_us')]:.3f} us | "
                     f"{found[(name, 'settle_100u_us')]:.3f} us |")
    return lines


# Saturation margins of the bias

def subcircuits(text):
    """The instance lines of each subcircuit of a netlist text, by name."""
    found, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            name = fields[1]
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[:1] == "x":
            found[name].append(fields)
    return found


def saturated_devices(text, top="bias"):
    """(label, ngspice device path) of one finger of each transistor of top meant to be saturated.

    The top's own devices are its X lines on a kit fet, named NAME_ISLAND_FINGER,
    and each is taken at island 0, finger 0. A cell that top places gives its
    devices by their first finger, named after the cell's instance. Dummies and
    the start-up switches are left out. Refuses a text without top or without
    a transistor.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise CheckError(f"the netlist holds no subcircuit {top}")

    def model(fields):
        models = [field for field in fields[1:] if field.startswith("sky130_fd_pr__") and "fet" in field]
        return models[0] if models else None

    found = []
    for fields in cells[top]:
        name = fields[0][1:]
        if model(fields):
            device, _, finger = name.rpartition("_")
            device, _, island = device.rpartition("_")
            if (island, finger) == ("0", "0") and not device.startswith("DUMMY") and device not in SWITCHES:
                found.append((device.lower(), f"m.xdut.x{name.lower()}.m{model(fields)}"))
            continue
        cell = next((field for field in reversed(fields[1:]) if field in cells), None)
        for inner in cells.get(cell, []):
            inner_name = inner[0][1:]
            if model(inner) and inner_name.endswith("_0") and not inner_name.startswith("DUMMY"):
                found.append((f"{name.lower()}.{inner_name.removesuffix('_0').lower()}",
                              f"m.xdut.x{name.lower()}.x{inner_name.lower()}.m{model(inner)}"))
    if not found:
        raise CheckError(f"{top} holds no transistor meant to be saturated")
    return found


def write_margins(path, results, text):
    """Write each point's margins by device, tied to the netlist text by its digest."""
    labels = list(next(iter(results.values())))
    write_netlist_figures(path, text, MARGINS_HEADER, results, labels, MARGINS_GENERATOR)


def read_margins(text, path=MARGINS_FILE):
    """The committed margins in V by (point, device); refuse a missing or garbled file or another netlist's."""
    labels = [label for label, _ in saturated_devices(text)]
    return netlist_figures(path, text, MARGINS_HEADER, MARGIN_POINTS, labels, MARGINS_GENERATOR)


def margin_misses(found, minimum=MARGIN_MINIMUM):
    """Every (device, point, margin) below minimum."""
    return [(label, point, value) for (point, label), value in found.items() if value < minimum]


def least_margins(found):
    """The least margin of each device and its point, as {device: (margin, point)}."""
    least = {}
    for (point, label), value in found.items():
        if label not in least or value < least[label][0]:
            least[label] = (value, point)
    return least


def margin_table(found, labels):
    """Markdown rows of each device's least margin, its point, and its margin at tt and 1.80 V."""
    least = least_margins(found)
    lines = ["| Device | Least margin | At | Margin at tt, 1.80 V |", "| --- | --- | --- | --- |"]
    for label in labels:
        value, point = least[label]
        lines.append(f"| {label} | {value:.3f} V | {point} | {found[('tt_1.80', label)]:.3f} V |")
    return lines


# Results of python3 -m clarm.study.mixer_loops, tied to the rendered mixer by its digest
MIXER_LOOPS = DATA / "mixer_loops.csv"
MIXER_LOOPS_GENERATOR = "python3 -m clarm.study.mixer_loops"
MIXER_LOOPS_HEADER = "loop,corner,figure,value"
MIXER_LOOP_NAMES = ("input", "quasi")
MIXER_LOOP_FIGURES = ("dc_gain_db", "unity_hz", "phase_margin_deg", "crossings", "peak_db")

# Phase margin that every loop of the mixer keeps at every corner, in degrees
MIXER_LOOP_MINIMUM_DEG = 45.0


def read_mixer_loops(text, path=MIXER_LOOPS):
    """The mixer loops' figures by (loop, corner, figure); refuse another netlist's or a garbled file."""
    shown, lines = results_lines(path, "netlist", digest(text=text), MIXER_LOOPS_HEADER, MIXER_LOOPS_GENERATOR)
    found = {}
    for number, line in lines:
        fields = line.split(",")
        try:
            if len(fields) != 4 or fields[0] not in MIXER_LOOP_NAMES or fields[2] not in MIXER_LOOP_FIGURES:
                raise ValueError
            value = float(fields[3])
        except ValueError:
            raise CheckError(f"{shown} line {number}: unparsed line {line!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{shown} line {number}: value not finite")
        found[(fields[0], fields[1], fields[2])] = value
    return found


def mixer_loop_misses(found):
    """Every (loop, corner, margin) below MIXER_LOOP_MINIMUM_DEG."""
    return [(loop, corner, value) for (loop, corner, figure), value in sorted(found.items())
            if figure == "phase_margin_deg" and value < MIXER_LOOP_MINIMUM_DEG]


def mixer_loop_table(found):
    """Markdown rows of each loop at each corner."""
    lines = ["| Loop | Corner | DC gain | Unity | Phase margin |", "| --- | --- | --- | --- | --- |"]
    for loop, corner in sorted({(loop, corner) for loop, corner, _figure in found}):
        lines.append(f"| {loop} | {corner} | {found[(loop, corner, 'dc_gain_db')]:.1f} dB | "
                     f"{found[(loop, corner, 'unity_hz')] / 1e6:.3g} MHz | "
                     f"{found[(loop, corner, 'phase_margin_deg')]:.1f} deg |")
    return lines
