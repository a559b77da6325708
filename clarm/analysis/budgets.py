"""Budgets of the mixer and its bias from device curves.

The mixer is sized at tt and 27 C, and every budget then follows the bias
law to the specification's corners: tt with typical resistors, ss with high
resistors and ff with low ones, each at -40, 27 and 125 C and at 1.62, 1.80
and 1.98 V. The law sets the currents, so the model's gain does not move
with the supply; the supply enters through the headroom budget only.
"""

import math
from dataclasses import dataclass

import numpy as np

from clarm.analysis import equations
from clarm.analysis.curves import Curve
from clarm.analysis.law import current_factor, resistance_factor
from clarm.analysis.stage import Currents, NoRoot, Offsets, Side, Sizes, bisect, response

# Corners of the gain grid: process section, resistor corner
SECTIONS = {"tt": "typical", "ss": "high", "ff": "low"}
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.80, 1.98)

# Corners of the specification: section, resistor corner, supply, temperature
CORNERS = {"tt": ("tt", "typical", 1.80, 27.0), "ss_hot_low": ("ss", "high", 1.62, 125.0),
           "ff_cold_high": ("ff", "low", 1.98, -40.0)}

# Rows of the mixer specification that the budgets hold
GAIN_MIN_DB = 6.0
IIP3_MIN_DBM = -10.0
IIP2_MIN_DBM = 35.0
CURRENT_MAX_MA = 4.0
SPREAD_MAX_DB = 3.0

# The Gm-stage study's bound on the common-mode square term against a plain Gilbert pair of equal gm
SQUARE_RATIO_MAX = 0.25

# Test signals of the measurement conventions
TONE_DBM = -30.0
LO_DBM = -2.0
LO_HZ = 915e6

# Mismatch of the kit, per unit root area: V um for thresholds, fraction um for res_xhigh_po bodies
AVT = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}
RESISTOR_MISMATCH = 4.64e-2

SAMPLES = 40
SEED = 1


@dataclass(frozen=True)
class Design:
    """The mixer's sizes and currents at tt and 27 C, and what the budgets need besides."""

    input_device: str
    quasi_device: str
    sizes: Sizes
    currents: Currents
    load_ohm: float
    switch_width: float
    switch_length: float
    load_unit_area: float
    load_units: int
    bias_current: float
    bias_block_ratio: float
    law: str


def curves(table, design, section, temperature):
    """The three device curves of a side at one corner."""
    sizes = design.sizes
    return (Curve.of(table, design.input_device, section, temperature, sizes.input_length),
            Curve.of(table, design.quasi_device, section, temperature, sizes.quasi_length),
            Curve.of(table, design.quasi_device, section, temperature, sizes.follower_length))


def sides(table, design, section, resistor_corner, temperature, card=False, offsets=(Offsets(), Offsets()),
          quasi_scale=1.0):
    """Both sides of the stage at a corner, with the law's currents."""
    factor = current_factor(design.law, resistor_corner, temperature, card)
    currents = design.currents.scaled(factor)
    nfet, quasi, follower = curves(table, design, section, temperature)
    return tuple(Side(nfet, quasi, follower, design.sizes, currents, offset, quasi_scale) for offset in offsets)


def load(design, resistor_corner, temperature, card=False):
    return design.load_ohm * resistance_factor(resistor_corner, temperature, card)


def gain_db(fitted, r_load):
    return equations.conversion_gain_db(abs(fitted.gm), r_load)


def iip3_dbm(fitted):
    """Input IP3 of the differential transfer, per tone, into 50 ohm."""
    if fitted.cube == 0:
        return math.inf
    amplitude = math.sqrt(4 / 3 * abs(fitted.gm / fitted.cube))
    return equations.available_power_dbm(amplitude)


@dataclass(frozen=True)
class CornerPoint:
    section: str
    temperature: float
    gain_db: float
    iip3_dbm: float
    square_ratio: float
    current_ma: float


def supply_current_ma(design, factor):
    """The mixer's supply current at a law factor, bias block included, in mA."""
    side = design.currents.scaled(factor).side
    return 1e3 * (2 * side + design.bias_current * design.bias_block_ratio * factor)


def corner_point(table, design, section, temperature, card=False):
    """Gain, IIP3 and the common-mode square term against a plain pair, at one grid point."""
    resistor_corner = SECTIONS[section]
    positive, negative = sides(table, design, section, resistor_corner, temperature, card)
    fitted = response(positive, negative)
    reference = fitted.gilbert_square * abs(fitted.gm / fitted.gilbert_gm)
    factor = current_factor(design.law, resistor_corner, temperature, card)
    return CornerPoint(section, temperature, gain_db(fitted, load(design, resistor_corner, temperature, card)),
                       iip3_dbm(fitted), fitted.square / reference if reference else math.inf,
                       supply_current_ma(design, factor))


def gain_grid(table, design, card=False):
    """Every grid point by section; the gain is the same at each supply in this model."""
    return {section: [corner_point(table, design, section, temperature, card) for temperature in TEMPERATURES]
            for section in SECTIONS}


def spread_db(points):
    gains = [point.gain_db for point in points]
    return max(gains) - min(gains)


def leakage(offset):
    """Leakage gain of a switch pair with an offset, eq. 2, for the LO of the measurement conventions."""
    side_amplitude = equations.emf_amplitude(LO_DBM) / 2
    return equations.leakage_gain(abs(offset) if offset else 1e-12, equations.lo_slope(side_amplitude, LO_HZ),
                                  1 / LO_HZ) * (1 if offset >= 0 else -1)


def iip2_point(table, design, corner, offsets, pair_offsets, loads, quasi_scale=1.0):
    """IIP2 at a specification corner for given offsets, from eq. 2 and 3 and the stage's square terms.

    offsets are the two sides' device offsets, pair_offsets the threshold
    offsets of the two switches of each pair in the sizing file's order, and
    loads the two loads' shares off their value.
    """
    section, resistor_corner, _supply, temperature = CORNERS[corner]
    amplitude = equations.emf_amplitude(TONE_DBM)
    r_load = load(design, resistor_corner, temperature)

    # Take each tail's square term and leak it through its switch pair and the loads
    positive, negative = sides(table, design, section, resistor_corner, temperature, offsets=offsets,
                               quasi_scale=quasi_scale)
    fitted = response(positive, negative)
    first = leakage(pair_offsets[0][0] - pair_offsets[0][1])
    second = leakage(pair_offsets[1][0] - pair_offsets[1][1])
    mismatch = loads[0] - loads[1]
    im2 = abs(first * fitted.square_positive - second * fitted.square_negative
              + mismatch * (fitted.square_positive + fitted.square_negative) / 2) * amplitude ** 2 * r_load
    fundamental = 2 / math.pi * abs(fitted.gm) * amplitude * r_load
    return TONE_DBM + 20 * math.log10(fundamental / im2)


def iip2_samples(table, design, corner, quasi_scale=1.0, samples=SAMPLES, seed=SEED):
    """IIP2 of mismatch samples at a specification corner."""
    sizes = design.sizes
    generator = np.random.default_rng(seed)
    sigma_input = AVT[design.input_device] / math.sqrt(sizes.input_width * sizes.input_length)
    sigma_quasi = AVT[design.quasi_device] / math.sqrt(sizes.quasi_width * sizes.quasi_length)
    sigma_follower = AVT[design.quasi_device] / math.sqrt(sizes.follower_width * sizes.follower_length)
    sigma_switch = AVT["nfet_01v8"] / math.sqrt(design.switch_width * design.switch_length)
    sigma_load = RESISTOR_MISMATCH / math.sqrt(design.load_unit_area * design.load_units)
    found = []
    for _sample in range(samples):
        # Draw the offsets of every device, the switch pairs and the loads
        offsets = [Offsets(*(generator.normal(0, sigma) for sigma in (sigma_input, sigma_quasi, sigma_follower)))
                   for _side in range(2)]
        pair_offsets = generator.normal(0, sigma_switch, size=(2, 2))
        loads = generator.normal(0, sigma_load, size=2)
        found.append(iip2_point(table, design, corner, offsets, pair_offsets, loads, quasi_scale))
    return found


# Fixed offsets of the feasibility runs: 3 mV on the LO_P gates, which drive one switch of each pair,
# 2 mV on the RF_P input gate, and 1 % on the IF_P load
FIXED_OFFSETS = (3e-3, 2e-3, 0.01)


def iip2_fixed(table, design, corner):
    """IIP2 with the fixed offsets, a gate raised by a volt being a threshold lowered by one."""
    switch, gate, share = FIXED_OFFSETS
    offsets = (Offsets(input=-gate), Offsets())
    pair_offsets = ((-switch, 0.0), (0.0, -switch))
    return iip2_point(table, design, corner, offsets, pair_offsets, (share, 0.0))


def headroom(table, design, supply=1.62, temperature=-40.0, section="ss"):
    """Voltage left in each branch of the mixer at a corner, in V, with saturation as 2 / (gm/ID).

    The RF inputs are AC-coupled on chip, so the follower's gate has a DC
    bias of its own and needs only to stay above VSS.
    """
    resistor_corner = SECTIONS[section]
    factor = current_factor(design.law, resistor_corner, temperature)
    currents = design.currents.scaled(factor)
    sizes = design.sizes
    nfet, quasi, follower = curves(table, design, section, temperature)
    switch = Curve.of(table, "nfet_01v8", section, temperature, design.switch_length)

    def saturation(curve, current, width):
        vgs = curve.vgs_at(current / width)
        return vgs, 2 / curve.gm_id(vgs)

    _input_vgs, input_sat = saturation(nfet, currents.input, sizes.input_width)
    switch_vgs, switch_sat = saturation(switch, currents.tail / 2, design.switch_width)
    quasi_vsg, quasi_sat = saturation(quasi, currents.quasi, sizes.quasi_width)
    follower_vsg, _follower_sat = saturation(follower, currents.follower, sizes.follower_width)
    source_sat = quasi_sat
    r_load = load(design, resistor_corner, temperature)
    tail_node = input_sat + currents.input * sizes.degeneration
    return {
        "load, switch, input device, degeneration":
            supply - (currents.tail * r_load + switch_sat + tail_node),
        "cascoded pfet source, quasi device, input device, degeneration":
            supply - (2 * source_sat + quasi_vsg + tail_node),
        "cascoded pfet source, follower, its own gate bias above VSS":
            supply - (2 * source_sat + follower_vsg),
        "switch gate bias above the tail": supply - (tail_node + switch_vgs),
    }


# Keep the quasi device at 0.55 V of VSG or more, out of deep weak inversion
QUASI_LEAST_VSG = 0.55


def solve_quasi(table, design, step=1e-6):
    """Quasi current and width that cancel the linear common-mode term and least leave the square term.

    For each quasi current on a grid of step the width that cancels the
    linear term is found by bisection, and the current whose square term is
    smallest is kept. On the table's curves the square term falls towards
    the least current that can still cancel the linear term, so the best
    point often lies at that edge.
    """
    nfet, quasi, follower = curves(table, design, "tt", 27.0)

    def with_quasi(current, width):
        currents = Currents(design.currents.input, current, design.currents.follower, design.currents.sink)
        return currents, Sizes(**{**design.sizes.__dict__, "quasi_width": width})

    def linear_residue(current, width):
        currents, sizes = with_quasi(current, width)
        side = Side(nfet, quasi, follower, sizes, currents)
        delta = 1e-3
        common = [side.input_current(side.input_bias + v) - side.quasi_current(v) for v in (-delta, delta)]
        return (common[1] - common[0]) / (2 * delta)

    def square_at(current):
        low = current / quasi.id_w(float(quasi.vgs[-1]) - 0.05)
        high = current / quasi.id_w(QUASI_LEAST_VSG)
        try:
            width = bisect(lambda w: linear_residue(current, w), low, high, count=50)
        except NoRoot:
            return None
        currents, sizes = with_quasi(current, width)
        side = Side(nfet, quasi, follower, sizes, currents)
        return abs(response(side, side).square), currents, sizes

    # Scan coarsely, then finely around the best coarse point
    best = None
    for grid in (20 * step, step):
        if best is None:
            start, stop = 0.2 * design.currents.input, 3 * design.currents.input
        else:
            start, stop = best[1].quasi - 20 * step, best[1].quasi + 20 * step
        current = start
        while current <= stop:
            found = square_at(current)
            if found is not None and (best is None or found[0] < best[0]):
                best = found
            current += grid
    if best is None:
        raise NoRoot("no quasi current cancels the linear common-mode term")
    return best[1], best[2]
