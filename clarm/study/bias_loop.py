"""Loop gain of the bias block's amplifier.

    python3 -m clarm.study.bias_loop [--runs build/bias_loop] [--workers N]

The bias block's two-stage amplifier closes one loop through the sources'
gate G: G sets the branch currents, the branch tops RB and EA drive the
first stage, its output Y drives the pfet STAGE into node Z, and the nfet
DRIVE on Z pulls on G against the pfet diode GATE_DIODE. The study
measures the loop gain of that loop on the schematic with Tian's probe at
G, at the three corners of signoff/bias.limits.toml and at the six
crossings of clarm.study.bias_crossings.CROSSINGS.

How the loop is broken. The study renders the netlist as make netlists
does and rewrites its text in memory, never the template or the sizing
file. In the subcircuit bias it moves the drain of every DRIVE finger,
each line `XDRIVE_<island>_<finger> G Z VSS VSS ...`, from G to a new node
LOOP_RETURN, or the source where a finger is listed flipped, and inserts
two elements:

| Element | Nodes | DC | AC, first run | AC, second run |
| --- | --- | --- | --- | --- |
| VPROBE | LOOP_RETURN to G | 0 V | 1 V | 0 |
| IPROBE | from VSS into G | 0 A | 0 | 1 A |

The dummy gates of DRIVE keep their drain and source on G, since they carry
no current. The operating point is unchanged, since VPROBE at 0 V joins
LOOP_RETURN to G as a wire and IPROBE at 0 A adds nothing, so every DC node
voltage and branch current is that of the unbroken block. The study checks
this: it runs op on the unbroken netlist too and refuses a point where G or
the supply current moves by more than OP_TOLERANCE.

The first AC run injects a voltage and gives Tv = -v(LOOP_RETURN) / v(G).
The second injects a current into G and gives Ti = -i / (1 + i), where i is
the current of VPROBE from LOOP_RETURN to G, so 1 + i enters G's side.
Middlebrook's double injection gives the loop gain

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which holds whatever the impedances on either side of the break. That
matters here, since G's side is the low impedance of a diode and DRIVE's
side the high impedance of a drain, where a voltage injection alone would
be far off.

Every other loop of the block stays closed inside T: the start-up path
from G through NA and SU back to G, and the diode GATE_DIODE itself. The
outputs carry the loads of benches/bias_dc.sp, whose circuit lines ahead of
its .control the deck takes as they are.

Per point the study reports these figures:

| Figure | Meaning |
| --- | --- |
| dc_gain_db | loop gain at the sweep's lowest frequency, 1 mHz, where its phase must lie within FLAT_DEGREES of 0 |
| unity_hz | the first unity crossing |
| phase_margin_deg | the lowest phase margin over every unity crossing, up or down |
| crossings | the number of unity crossings, more than one where a peak comes back above unity |
| peak_db | the highest loop gain over the DC gain, 0 where the gain never rises |
| gate_pole_hz | where the impedance into G's side, v(G) / (1 + i) of the second run, has lost 45 degrees |
| gate_lag_deg | the phase that G's side has lost at unity_hz |

G's side is the gate diode, the mirrors' gates and the start-up device. Its
pole is where the loop's second pole is likeliest to come from, so the last
two figures show how much of the margin G takes.

The command writes clarm/analysis/data/bias_loop.csv, tied to the rendered
netlist by its SHA-256, and prints the table with a MISSED line for each
point below MARGIN_MIN_DEG. Each run has its own folder under --runs with a
.spiceinit that pins ngspice to one thread. A run that fails, or a loop
gain without a flat DC value or a unity crossing, stops the command with
exit 1.
"""

import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from clarm import sizing
from clarm.measure.waveform import MeasureError, parse_rows, read_lines, require_rows
from clarm.results import CheckError, netlist_figures, write_netlist_figures
from clarm.study import bias_crossings
from clarm.study.runs import RESCAP, figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bias.limits.toml"
BENCH = ROOT / "benches" / "bias_dc.sp"
RESULTS = ROOT / "clarm" / "analysis" / "data" / "bias_loop.csv"
GENERATOR = "python3 -m clarm.study.bias_loop"

# Cell, driving device, loop node and new node of the break
CELL = "bias"
DRIVE = "DRIVE"
LOOP_NODE = "G"
RETURN_NODE = "LOOP_RETURN"

# Sweep of both AC runs, 50 points a decade from 1 mHz to 10 GHz
SWEEP = "dec 50 1m 10g"

# Largest phase in degrees at the sweep's first point that still counts as DC
FLAT_DEGREES = 2.0

# Largest move of G in V and of the supply current, as a share, that the break
# may cause. Source stepping leaves the two netlists' solutions up to a few uV
# apart, far below the 0.1 mV that would move the loop's small-signal figures.
# Both decks run at reltol 1e-4, since at the default 1e-3 the supply current
# of the two decks differed by 0.011 % at fast_high_cold, and both turn off
# the transient fallback, whose unsettled end read a supply current 9 % low
# at the same G when source stepping failed at reltol 1e-5
OP_TOLERANCE = (1e-4, 1e-4)

# Phase margin that the study holds every point to, in degrees
MARGIN_MIN_DEG = 45.0

# Figures of each point, in the order of the results file
FIGURES = ("dc_gain_db", "unity_hz", "phase_margin_deg", "crossings", "peak_db", "gate_pole_hz", "gate_lag_deg")

# Vectors of each AC run, as wrdata names them
VECTORS = ("v(xdut.g)", "v(xdut.loop_return)", "i(v.xdut.vprobe)")

PROBE = """\
* Tian's probe, VPROBE in series at the break and IPROBE into the loop node
VPROBE {ret} {node} DC 0 AC 1
IPROBE VSS {node} DC 0 AC 0
"""

CONTROL = """\
* Run op, then the voltage injection, then the current injection
.options klu reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
optran 0 0 1 0 0 0
op
echo "loop_node_v = $&v(xdut.g)"
let supply = -i(vdd)
echo "supply_a = $&supply"
ac {sweep}
wrdata voltage_injection.txt v(xdut.g) v(xdut.loop_return) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac {sweep}
wrdata current_injection.txt v(xdut.g) v(xdut.loop_return) i(v.xdut.vprobe)
.endc
.end
"""

OPERATING_POINT = """\
* Operating point of the unbroken block
.options klu reltol=1e-4
.control
optran 0 0 1 0 0 0
op
echo "loop_node_v = $&v(xdut.g)"
let supply = -i(vdd)
echo "supply_a = $&supply"
.endc
.end
"""


def corners(path=LIMITS):
    """The specification's corners as (process, resistor corner, supply, temperature) by name."""
    found = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        try:
            name, process, supply, temperature = corner["name"], corner["process"], corner["vdd"], corner["temp"]
        except KeyError as missing:
            raise CheckError(f"{Path(path).name}: a corner gives no {missing.args[0]}") from None
        resistor, capacitor = corner.get("res", "typical"), corner.get("cap", "typical")

        # Refuse a pairing that the kit's model files cannot give
        if resistor != capacitor or resistor not in RESCAP:
            raise CheckError(f"{Path(path).name}: corner {name} pairs res {resistor} with cap {capacitor}, "
                             f"which the model header cannot give")
        found[name] = (process, resistor, float(supply), float(temperature))
    if not found:
        raise CheckError(f"{Path(path).name} holds no corner")
    return found


def points(path=LIMITS):
    """Every point of the study: the corners, then the crossings."""
    found = corners(path)
    clash = sorted(set(found) & set(bias_crossings.CROSSINGS))
    if clash:
        raise CheckError(f"corner {clash[0]} has the name of a crossing")
    return {**found, **bias_crossings.CROSSINGS}


def break_loop(text, device=DRIVE, node=LOOP_NODE, ret=RETURN_NODE, cell=CELL):
    """The netlist text with the device's drains moved from node to ret, and the probe between them."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    ends = [index for index, line in enumerate(lines) if re.match(rf"\.ends\s+{cell}\s*$", line, re.IGNORECASE)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"no single .subckt {cell} ... .ends {cell} in the netlist")
    start, end = starts[0], ends[0]

    # Refuse a netlist that already uses the new node
    if any(ret.lower() in (token.lower() for token in line.split()) for line in lines[start:end]):
        raise CheckError(f"node {ret} is in use in subcircuit {cell} already")

    # Move the terminal on node of every finger, the drain or, in a finger listed flipped, the source
    moved = 0
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if not tokens or not re.fullmatch(rf"X{device}(_\d+)*", tokens[0], re.IGNORECASE):
            continue
        terminals = [position for position in (1, 3)
                     if len(tokens) > 4 and tokens[position].lower() == node.lower()]
        if len(terminals) != 1:
            raise CheckError(f"{tokens[0]} has neither its drain nor its source alone on {node}: "
                             f"{' '.join(tokens[1:5])}")
        tokens[terminals[0]] = ret
        lines[index] = " ".join(tokens)
        moved += 1
    if not moved:
        raise CheckError(f"no {device} device lines (X{device}_...) in subcircuit {cell}; cannot break the loop")

    # Insert the probe ahead of .ends
    probe = PROBE.format(ret=ret, node=node).splitlines()
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n", moved


def bench_circuit(path=BENCH):
    """The bench's circuit lines after its title and ahead of its .control, loads included."""
    text = Path(path).read_text()
    head, found, _tail = text.partition("\n.control")
    if not found:
        raise CheckError(f"{Path(path).name} has no .control block")
    circuit = head.split("\n", 1)[1] if "\n" in head else ""
    if not re.search(r"^XDUT\s", circuit, re.MULTILINE | re.IGNORECASE):
        raise CheckError(f"{Path(path).name} has no XDUT line")
    return circuit + "\n"


def probe_deck(header, text, circuit):
    """The deck of both AC runs on the broken loop."""
    broken, _moved = break_loop(text)
    return "* Loop gain of the bias amplifier\n" + header + broken + circuit + CONTROL.format(sweep=SWEEP)


def operating_point_deck(header, text, circuit):
    """The deck of the unbroken block's operating point."""
    return "* Operating point of the bias\n" + header + text + circuit + OPERATING_POINT


def read_sweep(path, names=VECTORS):
    """The frequencies and the complex vectors of one wrdata file of an AC run."""
    path = Path(path)
    try:
        header, lines = read_lines(path, "AC data file")
        expected = ["frequency", *(name for name in names for _part in (0, 1))]
        if header != expected:
            raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
        table = parse_rows(path.name, lines, len(expected))
        require_rows(path.name, table)
    except MeasureError as error:
        raise CheckError(str(error)) from None

    # Require rising positive frequencies
    frequencies = table[:, 0]
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise CheckError(f"{path.name}: frequencies do not rise from above 0 Hz")
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequencies, vectors


def loop_gain(folder):
    """The frequencies, the loop gain T and the impedance of G's side from the two AC runs of one folder."""
    folder = Path(folder)
    frequencies, voltage = read_sweep(folder / "voltage_injection.txt")
    current_frequencies, current = read_sweep(folder / "current_injection.txt")
    if len(frequencies) != len(current_frequencies) or np.any(frequencies != current_frequencies):
        raise CheckError(f"{folder}: the two AC runs have other frequencies")

    # Combine the voltage and current return ratios by Middlebrook's formula
    node, ret, probe = VECTORS
    voltage_ratio = -voltage[ret] / voltage[node]
    current_ratio = -current[probe] / (1 + current[probe])
    gains = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

    # Take the impedance into G's side, where 1 + i of the injected 1 A enters
    return frequencies, gains, current[node] / (1 + current[probe])


def phases_of(values):
    """The phase in degrees, unwrapped from the first point's phase in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(values)))


def crossings_of(frequencies, values, level):
    """Every (frequency, index, share) where values cross level, by interpolation in log frequency."""
    found = []
    for index in range(len(frequencies) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if (low >= 0) == (high >= 0):
            continue
        share = low / (low - high)
        logs = np.log10(frequencies[index:index + 2])
        found.append((float(10 ** (logs[0] + share * (logs[1] - logs[0]))), index, share))
    return found


def at(values, index, share):
    """A value between two points, at share of the way."""
    return float(values[index] + share * (values[index + 1] - values[index]))


def margins(frequencies, gains):
    """DC gain, first unity crossing, crossing count, lowest phase margin and peak of a loop gain."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise CheckError("a loop gain needs at least two points of frequency and gain")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise CheckError("the loop gain holds a value that is zero or not finite")
    decibels = 20 * np.log10(np.abs(gains))
    phases = phases_of(gains)

    # Require a flat, negative-feedback loop gain at the first point
    if abs(phases[0]) > 180 - FLAT_DEGREES:
        raise CheckError(f"the loop gain is negative at {frequencies[0]:.3g} Hz: the loop's feedback is positive")
    if abs(phases[0]) > FLAT_DEGREES:
        raise CheckError(f"the loop gain's phase is {phases[0]:.2f} deg at {frequencies[0]:.3g} Hz, not flat; "
                         f"start the sweep lower")

    # Take the phase margin at every unity crossing, up or down
    crossings = crossings_of(frequencies, decibels, 0.0)
    if not crossings:
        if decibels[0] < 0:
            raise CheckError(f"the loop gain never reaches unity: {decibels.max():.2f} dB at most")
        raise CheckError(f"the loop gain stays above unity up to {frequencies[-1]:.3g} Hz, where it is "
                         f"{decibels[-1]:.2f} dB; sweep higher")
    margins = [180 + at(phases, index, share) for _frequency, index, share in crossings]
    return {"dc_gain_db": float(decibels[0]), "unity_hz": crossings[0][0], "phase_margin_deg": min(margins),
            "crossings": float(len(crossings)), "peak_db": float(decibels.max() - decibels[0])}


def gate_side(frequencies, impedances, unity_hz):
    """The pole of G's side, where its phase has fallen 45 degrees, and its phase lag at unity_hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    lags = phases_of(np.asarray(impedances, dtype=complex))
    lags = lags[0] - lags
    poles = [frequency for frequency, _index, _share in crossings_of(frequencies, lags, 45.0)]
    if not poles:
        raise CheckError(f"the phase of G's side never falls 45 degrees up to {frequencies[-1]:.3g} Hz")
    if not frequencies[0] <= unity_hz <= frequencies[-1]:
        raise CheckError(f"unity frequency {unity_hz:.3g} Hz is outside the sweep")
    lag = float(np.interp(np.log10(unity_hz), np.log10(frequencies), lags))
    return {"gate_pole_hz": poles[0], "gate_lag_deg": lag}


def run_point(folder, name, header, text, circuit):
    """The loop's figures at one point, after checking that the break keeps the operating point."""
    folder = Path(folder)

    # Run the unbroken block's operating point, then both AC runs on the broken loop
    output, _core = run_deck(folder / "op", operating_point_deck(header, text, circuit))
    unbroken = figures_of(output, ("loop_node_v", "supply_a"))
    output, core = run_deck(folder / "probe", probe_deck(header, text, circuit))
    broken = figures_of(output, ("loop_node_v", "supply_a"))

    # Refuse a break that moves the operating point
    node_shift = abs(broken["loop_node_v"] - unbroken["loop_node_v"])
    supply_shift = abs(broken["supply_a"] / unbroken["supply_a"] - 1)
    if node_shift > OP_TOLERANCE[0] or supply_shift > OP_TOLERANCE[1]:
        raise CheckError(f"the break moves the operating point at {name}: G by {node_shift:.3g} V, "
                         f"the supply current by {100 * supply_shift:.3g} %")
    frequencies, gains, impedances = loop_gain(folder / "probe")
    found = margins(frequencies, gains)
    found.update(gate_side(frequencies, impedances, found["unity_hz"]))
    found["core_seconds"] = core
    return found


def write_results(path, results, text):
    write_netlist_figures(path, text, "point,figure,value", results, FIGURES, GENERATOR)


def read_results(text, path=RESULTS):
    """The committed figures by (point, figure); refuse a missing or garbled file or another netlist's."""
    return netlist_figures(path, text, "point,figure,value", points(), FIGURES, GENERATOR)


def misses(found):
    """Every (point, phase margin) below MARGIN_MIN_DEG."""
    return [(name, found[(name, "phase_margin_deg")]) for name in points()
            if found[(name, "phase_margin_deg")] < MARGIN_MIN_DEG]


def table_lines(found):
    lines = ["| Point | Devices | Resistors | Supply | Temperature | DC loop gain | Unity frequency | "
             "Phase margin | Crossings | Peak over DC | Pole of G | Lag of G at unity |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, (section, resistor_corner, supply, temperature) in points().items():
        lines.append(f"| {name} | {section} | {resistor_corner} | {supply:g} V | {temperature:g} C | "
                     f"{found[(name, 'dc_gain_db')]:.1f} dB | {found[(name, 'unity_hz')] / 1e6:.2f} MHz | "
                     f"{found[(name, 'phase_margin_deg')]:.1f} deg | {found[(name, 'crossings')]:.0f} | "
                     f"{found[(name, 'peak_db')]:.2f} dB | {found[(name, 'gate_pole_hz')] / 1e6:.2f} MHz | "
                     f"{found[(name, 'gate_lag_deg')]:.1f} deg |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the loop gain of the bias's amplifier.")
    parser.add_argument("--runs", default="build/bias_loop")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        text = bias_crossings.netlist()
        circuit = bench_circuit()
        conditions = points()
        _broken, moved = break_loop(text)
        print(f"{GENERATOR}: {moved} {DRIVE} fingers moved to {RETURN_NODE}, {len(conditions)} points on "
              f"{args.workers} workers", flush=True)

        # Run every point side by side, one thread a run
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {name: pool.submit(run_point, Path(args.runs) / name, name, model_header(*condition), text,
                                         circuit) for name, condition in conditions.items()}
            results = {}
            for name, future in futures.items():
                results[name] = future.result()
                print(f"{name}: done, phase margin {results[name]['phase_margin_deg']:.1f} deg, probe deck "
                      f"{results[name]['core_seconds']:.1f} s of one core", flush=True)
        write_results(args.out, results, text)
        found = read_results(text, args.out)
    except (CheckError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in table_lines(found):
        print(line)
    for name, margin in misses(found):
        print(f"MISSED: phase margin {margin:.1f} deg at {name}, against {MARGIN_MIN_DEG:g} deg")
    out = Path(args.out).resolve()
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    print(f"{GENERATOR}: wrote {shown} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
