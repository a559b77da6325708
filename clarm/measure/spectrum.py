"""Coherent spectrum of a window on the uniform grid.

The window holds a whole number of periods of every tone, so a rectangular
window puts each tone in one bin. The bin width is the inverse of the
window's length, 1 MHz for the 1 us window of the two-tone bench.
"""

import numpy as np

from clarm.measure.waveform import MeasureError

# Largest distance of an asked frequency from its bin, as a share of the bin
BIN_SLACK = 1e-6


def phasors(samples, step, frequencies):
    """Return the complex peak amplitude at each frequency, each on a bin of the window.

    A tone A cos(2 pi f t + phi) reads A exp(j phi), with t = 0 at the
    window's first sample.
    """
    count = len(samples)
    if count < 2:
        raise MeasureError(f"spectrum of {count} samples")
    width = 1.0 / (count * step)
    spectrum = np.fft.rfft(samples) / count

    # Read each frequency at its own bin
    found = []
    for frequency in frequencies:
        position = frequency / width
        index = int(round(position))
        if abs(position - index) > BIN_SLACK:
            raise MeasureError(f"{frequency / 1e6:.6g} MHz is not on a bin of {width / 1e6:.6g} MHz")
        if index >= len(spectrum):
            raise MeasureError(f"{frequency / 1e6:.6g} MHz is above the grid's highest frequency")
        scale = 1.0 if index == 0 else 2.0
        found.append(scale * spectrum[index])
    return np.array(found)


def amplitudes(samples, step, frequencies):
    """Return the peak amplitude at each frequency, each on a bin of the window."""
    return np.abs(phasors(samples, step, frequencies))
