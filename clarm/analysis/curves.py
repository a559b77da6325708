"""Smooth device curves from the device table.

The table holds ID/W, gm/ID and gds/ID every 50 mV of VGS at each of its
drain voltages. A budget needs the current and its first three derivatives
between those points, so each curve interpolates the logarithm of ID/W with
cubic Hermite pieces whose slopes are the table's gm/ID. The current is then
smooth to its second derivative, which the Gm stage's square and cube terms
need.

A curve holds one drain voltage, 0.9 V unless the caller gives one. Between
two table drain voltages its points blend the two neighbours linearly in
VDS, with ID/W in its logarithm, as DeviceTable.at does. The blended gm/ID
is then the slope of the blended logarithm, so the Hermite pieces
stay consistent. gds/ID is linear between the VGS points.
"""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from clarm.analysis.devices import DEFAULT_VDS, DeviceError, label


@dataclass
class Curve:
    """ID per um of width against VGS (VSG for a pfet) of one device at one corner and drain voltage."""

    name: str
    vds: float
    vgs: np.ndarray
    log_id_w: np.ndarray
    slope: np.ndarray
    gds_id: np.ndarray
    points: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        # Keep plain lists for id_w, which the budgets call tens of millions of times
        self.points = (self.vgs.tolist(), self.log_id_w.tolist(), self.slope.tolist())

    @classmethod
    def of(cls, table, device, section, temperature, length, vds=DEFAULT_VDS):
        """Curve of one device at a given VDS (VSD for a pfet), blended between the table's drain voltages."""
        rows = table.sweep(device, section, temperature, length, vds)
        name = f"{label(device, section, temperature, length)} at VDS = {vds:g} V"
        return cls(name, vds, rows[:, 0], np.log(rows[:, 1]), rows[:, 2], rows[:, 3])

    def id_w(self, vgs):
        """Current per um of width at one VGS, in A/um."""
        voltages, logs, slopes = self.points
        if not voltages[0] <= vgs <= voltages[-1]:
            raise DeviceError(f"VGS {vgs:.4f} V is outside the table of {self.name}")
        index = min(bisect.bisect_right(voltages, vgs) - 1, len(voltages) - 2)
        step = voltages[index + 1] - voltages[index]
        t = (vgs - voltages[index]) / step

        # Blend the two ends with cubic Hermite weights
        h00 = 2 * t ** 3 - 3 * t ** 2 + 1
        h10 = t ** 3 - 2 * t ** 2 + t
        h01 = -2 * t ** 3 + 3 * t ** 2
        h11 = t ** 3 - t ** 2
        value = (h00 * logs[index] + h10 * step * slopes[index]
                 + h01 * logs[index + 1] + h11 * step * slopes[index + 1])
        return math.exp(value)

    def gds_w(self, vgs):
        """Output conductance per um of width at one VGS, gds/ID linear between the table points."""
        return float(np.interp(vgs, self.vgs, self.gds_id)) * self.id_w(vgs)

    def vgs_at(self, id_w):
        """VGS that gives a current per um of width, by bisection."""
        low, high = float(self.vgs[0]), float(self.vgs[-1])
        if not self.id_w(low) <= id_w <= self.id_w(high):
            raise DeviceError(f"ID/W {id_w:.4g} A/um is outside the table of {self.name}")
        for _step in range(80):
            middle = (low + high) / 2
            if self.id_w(middle) < id_w:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def gm_w(self, vgs, delta=1e-3):
        """Transconductance per um of width, by a central difference."""
        return (self.id_w(vgs + delta) - self.id_w(vgs - delta)) / (2 * delta)

    def gm_id(self, vgs):
        """gm/ID read back from the smooth curve, for checks against the table."""
        return self.gm_w(vgs) / self.id_w(vgs)
