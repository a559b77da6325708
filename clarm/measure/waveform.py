"""Waveform files of the mixer benches.

A deck writes its waveforms with ngspice's wrdata under `set wr_singlescale`
and `set wr_vecnames`, so each file has one header line of vector names,
time first, and one row of numbers for each time point. read_wrdata
returns the columns by name and refuses a missing or empty file, a header
other than the one asked for, a row that does not parse, a value that is
not finite and a time that does not rise.

uniform() takes one column onto the 10 ps grid of a window by linear
interpolation. It refuses a waveform that does not cover the window and one
whose time steps inside the window exceed the bench's 20 ps maximum, since
interpolation across such a gap would invent the waveform there.
"""

import math
from pathlib import Path

import numpy as np

# Grid of the spectrum and the largest time step of a run, in s
STEP = 10e-12
MAX_STEP = 20e-12

# Slack on time comparisons, far below one step
TIME_SLACK = 1e-15


class MeasureError(Exception):
    """A waveform or a spectrum that gives no figure; the run is void."""


def read_wrdata(path, names):
    """Return the columns of a wrdata file as arrays by name, time included."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"waveform file {path} is empty")

    # Check the header against the vectors asked for
    expected = ["time", *names]
    header = lines[0].split()
    if header != expected:
        raise MeasureError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} columns, expected {len(expected)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number}: value not finite in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, a waveform needs at least 2")

    # Require a rising time
    table = np.array(rows)
    time = table[:, 0]
    falls = np.nonzero(np.diff(time) <= 0)[0]
    if falls.size:
        index = falls[0]
        raise MeasureError(f"{path.name}: time does not rise after {time[index]:.6g} s (row {index + 2})")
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
