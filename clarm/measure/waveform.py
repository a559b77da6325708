"""Waveform files of the benches.

A deck writes its waveforms with ngspice's wrdata under `set wr_singlescale`
and `set wr_vecnames`, so each file has one header line of vector names,
time first, and one row of numbers for each time point. read_wrdata
returns the columns by name and refuses a missing or empty file, a header
other than the one asked for, a row that does not parse, a value that is
not finite and a time that does not rise. A script that learns its vectors
from the header, as the start-up script does, uses read_lines, parse_rows,
require_rows and require_rising, the steps of read_wrdata, on their own.

uniform() takes one column onto the 10 ps grid of a window by linear
interpolation. It refuses a waveform that does not cover the window and one
whose time steps inside the window exceed the benches' 40 ps maximum, since
interpolation across such a gap would invent the waveform there.
"""

import math
from pathlib import Path

import numpy as np

# Grid of the spectrum and the largest time step of a run, in s
STEP = 10e-12
MAX_STEP = 40e-12

# Slack on time comparisons, far below one step
TIME_SLACK = 1e-15


class MeasureError(Exception):
    """A waveform or a spectrum that gives no figure; the run is void."""


def read_lines(path, kind="waveform file"):
    """Return the header's vector names and the data lines of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{kind} {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{kind} {path} is empty")
    return lines[0].split(), lines[1:]


def parse_rows(source, lines, width):
    """Return the data lines, numbered from line 2, as a table of width columns."""
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{source} line {number}: {len(fields)} columns, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{source} line {number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{source} line {number}: value not finite in {line.strip()!r}")
        rows.append(row)
    return np.array(rows).reshape(len(rows), width)


def require_rows(source, table, minimum=2):
    """Refuse a waveform of fewer rows than minimum."""
    if len(table) < minimum:
        raise MeasureError(f"{source}: {len(table)} data rows, a waveform needs at least {minimum}")


def require_rising(source, time):
    """Refuse a time column that does not rise at every row."""
    falls = np.nonzero(np.diff(time) <= 0)[0]
    if falls.size:
        index = falls[0]
        raise MeasureError(f"{source}: time does not rise after {time[index]:.6g} s (row {index + 2})")


def read_wrdata(path, names):
    """Return the columns of a wrdata file as arrays by name, time included."""
    path = Path(path)
    header, lines = read_lines(path)

    # Check the header against the vectors asked for
    expected = ["time", *names]
    if header != expected:
        raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")

    # Parse every row, and require a rising time
    table = parse_rows(path.name, lines, len(expected))
    require_rows(path.name, table)
    require_rising(path.name, table[:, 0])
    return {name: table[:, column] for column, name in enumerate(expected)}


def uniform(time, values, start, stop, step=STEP, max_step=MAX_STEP):
    """Return values on the grid start + k step of the window [start, stop)."""
    if not stop > start:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s is empty")
    if time[0] > start + TIME_SLACK:
        raise MeasureError(f"waveform starts at {time[0]:.6g} s, after the window's start at {start:.6g} s")
    if time[-1] < stop - TIME_SLACK:
        raise MeasureError(f"waveform is short: it ends at {time[-1]:.6g} s, before the window's end at {stop:.6g} s")

    # Refuse a step above the run's maximum inside the window
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    steps = np.diff(time[first:last + 1])
    if steps.size and steps.max() > max_step * (1 + 1e-3):
        index = first + int(np.argmax(steps))
        raise MeasureError(f"waveform is not uniform enough: a step of {steps.max() * 1e12:.3g} ps at "
                           f"{time[index]:.6g} s exceeds the {max_step * 1e12:.3g} ps maximum")

    # Interpolate onto the grid
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return np.interp(grid, time, values)
