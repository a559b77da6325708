"""Figures of the bias benches startup and dc.

Each bench function reads the files that its deck wrote into one run folder
and returns its figures, in print order, and a few lines of notes. Each
IB_* output drives its load through an ammeter VIB_NAME, a 0 V source in
series, so that i(vib_NAME) is the output's current. The decks write their
files with wrdata under `set wr_singlescale` and `set wr_vecnames`, and the
scripts find the outputs in the headers.

After an op, ngspice-45's wrdata writes the plot's scale first, and the scale
of an op plot is the first node of the netlist. The decks therefore run
`setscale vdd` before each wrdata of an op, so that the first column is the
supply of the operating point.

Bench startup
-------------

The deck ramps the supply from 0 V to its final value, runs a transient long
enough for every output to settle, then runs an operating point at the final
supply, and writes two files. Give the supply both a dc value and its ramp,
as in `VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})`, since ngspice-45's op
takes the dc value while tran starts from the ramp's 0 V.

| File | Written after | Header | Rows |
| --- | --- | --- | --- |
| startup.txt | tran | time, v(vdd), then i(vib_NAME) for each output | one a time point |
| startup_live.txt | op, then setscale vdd | vdd, then the same i(vib_NAME) in the same order | one |

The script takes the outputs from the header of startup.txt and prints
settle_us, the worst settle time, then settle_NAME_us for each output. The
clock starts where the supply first reaches 90 % of the operating point's
supply. An output's final value is its last sample. Its settle time runs
from that 90 % point until the output last enters the band of 2 % around its
final value, with crossings interpolated linearly between samples, and is
zero where the output is inside its band at the 90 % point already.

The operating point at the final supply is the one that the dc bench takes
as live, so each output's final current must lie within 2 % of its current
there. A start-up that stays in the zero-current state fails this way.
Currents are taken in the direction of the live current, so an ammeter of
either sign reads as a positive current.

The script voids the run on a missing or empty file, a garbled row, a time
that does not rise, a header with no i(vib_NAME) column, a live file whose
outputs differ or that holds other than one row, a supply that does not start
below 90 % or never reaches it, a run whose supply ends more than 1 mV from
the operating point's, a live current of zero, a final current more than
2 % from the live one, and an output that does not settle. An output settles
when it stays inside its band for the last half of the time after the 90 %
point, with at least ten samples there.

Bench dc
--------

The deck runs an operating point at the corner's own supply, then one at
each supply S of the line sweep after `alterparam supply = S` and `reset`.
Run the reset each time, since in ngspice-45 alterparam without reset leaves
the supply unchanged. VDD feeds the bias block alone, as the loads of the
outputs have their own supply, so -i(vdd) is the block's supply current. A
behavioural source holds the bench node temperature at the circuit's
temperature in C, as in `BTEMPERATURE temperature 0 V = temper`.

| File | Written after | Header | Rows |
| --- | --- | --- | --- |
| dc_point.txt | op at the corner's supply, then setscale vdd | vdd, v(xdut.ea), v(xdut.e8), v(temperature), i(vdd), then i(vib_NAME) for each output | one |
| dc_1.62.txt, dc_1.80.txt, dc_1.98.txt | alterparam supply = S, reset, op, then setscale vdd | vdd, i(vdd), then the same i(vib_NAME) in the same order | one |

The script takes the outputs from the header of dc_point.txt and prints

| Figure | Value |
| --- | --- |
| dvbe_ratio | (v(xdut.ea) - v(xdut.e8)) / (k T / q) of dc_point.txt, with T = v(temperature) + 273.15 K and k / q = 8.617333262e-5 V/K |
| idd_ua | -i(vdd) of dc_point.txt, in uA |
| line_reg_pct | the worst line_reg_NAME_pct |
| line_reg_NAME_pct | abs(I(1.98 V) - I(1.62 V)) / abs(I(1.80 V)) x 100 of output IB_NAME |

The dvbe_ratio is ln 8 = 2.079 for an ideal 1:8 PNP array at equal currents.

The script voids the run on a missing or empty file, a garbled row, a file
of other than one row, a header with no i(vib_NAME) column, a sweep file
whose outputs differ from those of dc_point.txt in name or order, a sweep
file whose supply lies more than 1 mV from the supply in its name, a
temperature outside -60 C to 200 C, a delta-VBE of zero or below and a
supply current of zero or below. It also voids the run on an output whose
current at any of the four points is zero or of the other sign than at
1.80 V, which is what a bias stuck in its zero-current state gives.
"""

import re
from pathlib import Path

import numpy as np

from clarm.measure.waveform import MeasureError, parse_rows, read_lines, require_rising, require_rows

# Files of the run folder
WAVEFORM_FILE = "startup.txt"
LIVE_FILE = "startup_live.txt"

# Leading columns of each file, as the deck writes them
WAVEFORM_LEAD = ["time", "v(vdd)"]
LIVE_LEAD = ["vdd"]

# Files of the dc bench, and the supplies of its line sweep as their names write them
POINT_FILE = "dc_point.txt"
SWEEP_SUPPLIES = ("1.62", "1.80", "1.98")
NOMINAL_SUPPLY = "1.80"

# Leading columns of the dc files
POINT_LEAD = ["vdd", "v(xdut.ea)", "v(xdut.e8)", "v(temperature)", "i(vdd)"]
SWEEP_LEAD = ["vdd", "i(vdd)"]

# Boltzmann constant over the elementary charge in V/K, and 0 C in K
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15

# Temperatures that a corner may hold, in C
TEMPERATURE_RANGE = (-60.0, 200.0)

# Ammeter currents of the outputs, as ngspice names them
OUTPUT_VECTOR = re.compile(r"i\(vib_([a-z0-9_]+)\)")

# Share of the final supply that starts the clock
SUPPLY_LEVEL = 0.9

# Band around each output's final current, and around its live current
BAND = 0.02
LIVE_BAND = 0.02

# Agreement of the run's last supply with the operating point's, in V
SUPPLY_SLACK = 1e-3

# Hold inside the band at the end of the run, as a share of the time after the 90 % point.
# Half makes the hold at least as long as the settle time, which leaves a first-order settle
# from zero within 2 % of 2 % of its true final value at the last sample.
HOLD_SHARE = 0.5

# Fewest samples in the hold, so that a hold is judged on a waveform and not on its last point
HOLD_SAMPLES = 10


def output_names(header, source):
    """Names of the outputs in a header's i(vib_NAME) columns, in order."""
    names = []
    for vector in header:
        match = OUTPUT_VECTOR.fullmatch(vector)
        if not match:
            raise MeasureError(f"{source}: column {vector!r} is not an output's ammeter current i(vib_NAME)")
        names.append(match.group(1))
    if not names:
        raise MeasureError(f"{source}: no i(vib_NAME) column, so no output to measure")
    if len(set(names)) != len(names):
        raise MeasureError(f"{source}: an output appears twice in {' '.join(header)!r}")
    return names


def read_waveform(path):
    """Time, supply and each output's current of the transient, by output name."""
    header, lines = read_lines(path)

    # Check the leading columns, then find the outputs
    if header[:len(WAVEFORM_LEAD)] != WAVEFORM_LEAD:
        raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected "
                           f"{' '.join(WAVEFORM_LEAD)!r} and then one i(vib_NAME) for each output")
    names = output_names(header[len(WAVEFORM_LEAD):], path.name)

    # Parse every row, and require a rising time
    table = parse_rows(path.name, lines, len(header))
    require_rows(path.name, table)
    require_rising(path.name, table[:, 0])
    currents = {name: table[:, column] for column, name in enumerate(names, start=len(WAVEFORM_LEAD))}
    return table[:, 0], table[:, 1], currents


def read_point(path, lead, names=None, source=None):
    """Leading values and each output's current of an operating point file, by name.

    Without names the outputs come from the header. With names the header
    must hold exactly those outputs in that order, as source wrote them.
    """
    header, lines = read_lines(path, kind="operating point file")

    # Check the header, or find the outputs in it
    if names is None:
        if header[:len(lead)] != lead:
            raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(lead)!r} "
                               "and then one i(vib_NAME) for each output")
        names = output_names(header[len(lead):], path.name)
    else:
        expected = [*lead, *(f"i(vib_{name})" for name in names)]
        if header != expected:
            raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(expected)!r}, "
                               f"its leading columns and then the outputs of {source} in their order")

    # Require exactly one row
    table = parse_rows(path.name, lines, len(header))
    if len(table) != 1:
        raise MeasureError(f"{path.name}: {len(table)} data rows, an operating point has one")
    row = [float(value) for value in table[0]]
    return dict(zip(lead, row)), dict(zip(names, row[len(lead):]))


def read_live(path, names):
    """Supply and each output's current of the start-up's operating point, by output name."""
    values, currents = read_point(path, LIVE_LEAD, names, WAVEFORM_FILE)
    return values["vdd"], currents


def crossing(time, values, index, edge):
    """Time where the line from sample index to the next meets edge."""
    share = (edge - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def supply_time(time, supply, final, source):
    """Time where the supply first reaches SUPPLY_LEVEL of its final value."""
    if not final > 0:
        raise MeasureError(f"{source}: the operating point's supply is {final:.6g} V, so no ramp to it")

    # Require a ramp that starts below the level and reaches it
    level = SUPPLY_LEVEL * final
    if supply[0] >= level:
        raise MeasureError(f"{source}: the supply starts at {supply[0]:.4f} V, already {SUPPLY_LEVEL * 100:g} % of "
                           f"its final {final:.4f} V, so the run holds no ramp from 0 V")
    above = np.nonzero(supply >= level)[0]
    if not above.size:
        raise MeasureError(f"{source}: the supply never reaches {SUPPLY_LEVEL * 100:g} % of its final {final:.4f} V, "
                           f"it peaks at {supply.max():.4f} V")

    # Interpolate the first crossing
    return crossing(time, supply, above[0] - 1, level)


def settle_time(time, current, live, start, name):
    """Settle time of one output after start, in s, and its final current in the live direction."""
    label = f"output IB_{name.upper()}"

    # Refuse an operating point without current
    if live == 0:
        raise MeasureError(f"{label}: the live current is exactly zero, so the operating point is not live")

    # Orient the waveform by the live current, so that both are positive
    direction = 1.0 if live > 0 else -1.0
    values = direction * current
    final, reference = float(values[-1]), abs(live)

    # Require the final current within the band of the live one
    if abs(final - reference) > LIVE_BAND * reference:
        raise MeasureError(f"{label}: final current {final * 1e6:.6g} uA lies {abs(final / reference - 1) * 100:.3g} % "
                           f"from the live current {reference * 1e6:.6g} uA, beyond {LIVE_BAND * 100:g} %, "
                           "so the start-up has not reached the live state")

    # Find the last sample outside the band, then its crossing into the band
    band = BAND * final
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if not outside.size:
        entry = float(time[0])
    else:
        index = outside[-1]
        edge = final + band if values[index] > final else final - band
        entry = crossing(time, values, index, edge)

    # Require the hold at the end of the run
    end = float(time[-1])
    hold = HOLD_SHARE * (end - start)
    if end - max(entry, start) < hold:
        raise MeasureError(f"{label} does not settle: it last enters its {BAND * 100:g} % band at "
                           f"{entry * 1e6:.6g} us, less than the hold of {hold * 1e6:.6g} us before the run's end "
                           f"at {end * 1e6:.6g} us")
    return max(0.0, entry - start), final


def startup(folder):
    """Settle time of every output after the supply's 90 % point, and the worst of them."""
    folder = Path(folder)
    time, supply, currents = read_waveform(folder / WAVEFORM_FILE)
    final_supply, live = read_live(folder / LIVE_FILE, list(currents))

    # Start the clock at the supply's 90 % point
    start = supply_time(time, supply, final_supply, WAVEFORM_FILE)

    # Require the run to end at the operating point's supply
    if abs(supply[-1] - final_supply) > SUPPLY_SLACK:
        raise MeasureError(f"{WAVEFORM_FILE}: the supply ends at {supply[-1]:.4f} V and the operating point's is "
                           f"{final_supply:.4f} V, so the run is short of its ramp or the op is at another supply")

    # Require enough samples in the hold
    end = float(time[-1])
    hold_samples = int(np.count_nonzero(time >= end - HOLD_SHARE * (end - start)))
    if hold_samples < HOLD_SAMPLES:
        raise MeasureError(f"{WAVEFORM_FILE}: waveform is short, {hold_samples} samples in the hold of the last "
                           f"{HOLD_SHARE * (end - start) * 1e6:.6g} us, at least {HOLD_SAMPLES} needed")
    notes = [f"supply reaches {SUPPLY_LEVEL * 100:g} % of {final_supply:.4f} V at {start * 1e6:.6f} us, "
             f"the run ends at {end * 1e6:.6f} us"]

    # Measure each output
    settles = {}
    for name, current in currents.items():
        settle, final = settle_time(time, current, live[name], start, name)
        settles[name] = settle * 1e6
        notes.append(f"output IB_{name.upper()}: final {final * 1e6:.6g} uA, live {abs(live[name]) * 1e6:.6g} uA, "
                     f"settles {settles[name]:.6f} us after the 90 % point")

    # Print the worst first
    figures = {"settle_us": max(settles.values())}
    figures.update({f"settle_{name}_us": settle for name, settle in settles.items()})
    return figures, notes


def microamps(currents):
    """Each output's current in uA, as a note's text."""
    return ", ".join(f"IB_{name.upper()} {current * 1e6:.6g} uA" for name, current in currents.items())


def require_live_sign(points, nominal):
    """Refuse an output whose current is zero or of the other sign than at the nominal supply at any point."""
    for name, reference in points[nominal][1].items():
        label = f"output IB_{name.upper()}"
        if reference == 0:
            raise MeasureError(f"{label}: current exactly zero at {nominal}, "
                               "so the bias sits in its zero-current state")
        for point, (_, currents) in points.items():
            current = currents[name]
            if current == 0 or (current > 0) != (reference > 0):
                raise MeasureError(f"{label}: current {current * 1e6:.6g} uA at {point} against "
                                   f"{reference * 1e6:.6g} uA at {nominal}, "
                                   "so the bias sits in its zero-current state there")


def dc(folder):
    """Delta-VBE over kT/q, supply current and line regulation of every output."""
    folder = Path(folder)
    point, point_currents = read_point(folder / POINT_FILE, POINT_LEAD)
    names = list(point_currents)

    # Read the sweep in the outputs' order of dc_point.txt
    sweeps = {}
    for text in SWEEP_SUPPLIES:
        path = folder / f"dc_{text}.txt"
        values, currents = read_point(path, SWEEP_LEAD, names, POINT_FILE)

        # Require the supply of the file's name
        if abs(values["vdd"] - float(text)) > SUPPLY_SLACK:
            raise MeasureError(f"{path.name}: supply {values['vdd']:.4f} V, more than {SUPPLY_SLACK * 1e3:g} mV from "
                               f"the {text} V of its name, so the deck ran op without alterparam and reset")
        sweeps[text] = (values, currents)

    # Refuse a temperature that no corner holds
    temperature = point["v(temperature)"]
    low, high = TEMPERATURE_RANGE
    if not low <= temperature <= high:
        raise MeasureError(f"{POINT_FILE}: v(temperature) is {temperature:.6g}, outside {low:g} C to {high:g} C, "
                           "so the node does not hold the circuit's temperature in C")

    # Divide delta-VBE by kT/q
    delta = point["v(xdut.ea)"] - point["v(xdut.e8)"]
    if not delta > 0:
        raise MeasureError(f"{POINT_FILE}: delta-VBE v(xdut.ea) - v(xdut.e8) is {delta * 1e3:.6g} mV, "
                           "not positive, so the 1:8 array is off or its emitters are swapped")
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + ZERO_CELSIUS)

    # Take the block's supply current
    supply_current = -point["i(vdd)"]
    if not supply_current > 0:
        raise MeasureError(f"{POINT_FILE}: -i(vdd) is {supply_current * 1e6:.6g} uA, not positive, "
                           "so VDD is reversed or does not feed the block")

    # Require every output live at every point
    points = {"the corner's point": (point, point_currents),
              **{f"sweep point {text} V": sweep for text, sweep in sweeps.items()}}
    require_live_sign(points, f"sweep point {NOMINAL_SUPPLY} V")

    # Take each output's change over the sweep against its nominal current
    low_supply, high_supply = SWEEP_SUPPLIES[0], SWEEP_SUPPLIES[-1]
    regulations = {}
    for name in names:
        change = sweeps[high_supply][1][name] - sweeps[low_supply][1][name]
        regulations[name] = abs(change) / abs(sweeps[NOMINAL_SUPPLY][1][name]) * 100

    # Note the emitters and each point
    notes = [f"emitters at {temperature:.4f} C: v(xdut.ea) {point['v(xdut.ea)']:.6f} V, "
             f"v(xdut.e8) {point['v(xdut.e8)']:.6f} V, delta-VBE {delta * 1e3:.6f} mV, kT/q {thermal * 1e3:.6f} mV"]
    for label, (values, currents) in points.items():
        notes.append(f"{label}: supply {values['vdd']:.4f} V draws {-values['i(vdd)'] * 1e6:.6g} uA, "
                     f"{microamps(currents)}")

    # Print the worst line regulation before each output's
    figures = {"dvbe_ratio": delta / thermal, "idd_ua": supply_current * 1e6,
               "line_reg_pct": max(regulations.values())}
    figures.update({f"line_reg_{name}_pct": regulation for name, regulation in regulations.items()})
    return figures, notes
