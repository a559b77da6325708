"""Start-up figure of the bias, bench startup.

The deck ramps the supply from 0 V to its final value, runs a transient long
enough for every output to settle, and then runs an operating point at the
final supply. Each IB_* output drives its load through an ammeter VIB_NAME, a
0 V source in series, so that i(vib_NAME) is the output's current. The deck
writes two files into the run folder with wrdata under `set wr_singlescale`
and `set wr_vecnames`. Give the supply both a dc value and its ramp, as in
`VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})`, since ngspice-45's op takes the
dc value while tran starts from the ramp's 0 V.

| File | Written after | Header | Rows |
| --- | --- | --- | --- |
| startup.txt | tran | time, v(vdd), then i(vib_NAME) for each output | one a time point |
| startup_live.txt | op, then setscale vdd | vdd, then the same i(vib_NAME) in the same order | one |

After an op, ngspice-45's wrdata writes the plot's scale first, and the scale
of an op plot is the first node of the netlist. The deck therefore runs
`setscale vdd` before this wrdata, so that the first column is the supply of
the operating point.

The script finds the outputs in the header of startup.txt and prints
settle_us, the worst settle time, then settle_NAME_us for each output. The
clock starts where the supply first reaches 90 % of the operating point's
supply. An output's final value is its last sample. Its settle time runs
from that 90 % point until the output last enters the band of 2 % around its
final value, with crossings interpolated linearly between samples, and is
zero where the output is inside its band at the 90 % point already.

The operating point at the final supply is the one that the dc bench takes
as live, so each output's final current must lie within 2 % of its current there. A
start-up that stays in the zero-current state fails this way. Currents are
taken in the direction of the live current, so an ammeter of either sign
reads as a positive current.

The script voids the run on a missing or empty file, a garbled row, a time
that does not rise, a header with no i(vib_NAME) column, a live file whose
outputs differ or that holds other than one row, a supply that does not start
below 90 % or never reaches it, a run whose supply ends more than 1 mV from
the operating point's, a live current of zero, a final current more than
2 % from the live one, and an output that does not settle. An output settles
when it stays inside its band for the last half of the time after the 90 %
point, with at least ten samples there.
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


def read_live(path, names):
    """Supply and each output's current of the operating point, by output name."""
    header, lines = read_lines(path, kind="operating point file")

    # Require the outputs of the transient, in its order
    expected = [*LIVE_LEAD, *(f"i(vib_{name})" for name in names)]
    if header != expected:
        raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(expected)!r}, "
                           f"the supply and the outputs of {WAVEFORM_FILE}")

    # Require exactly one row
    table = parse_rows(path.name, lines, len(expected))
    if len(table) != 1:
        raise MeasureError(f"{path.name}: {len(table)} data rows, an operating point has one")
    supply, *currents = table[0]
    return float(supply), dict(zip(names, (float(current) for current in currents)))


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
