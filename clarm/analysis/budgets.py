"""Budgets of the mixer and its bias from device curves.

The mixer is sized at tt and 27 C, and every budget then follows the bias
law to the specification's corners: tt with typical resistors, ss with high
resistors and ff with low ones, each at -40, 27 and 125 C and at 1.62, 1.80
and 1.98 V. The law sets the currents, and the operating point of
clarm.analysis.operating puts each device at its own drain voltage, which
the supply moves through the switches' drains.
"""

import math
from dataclasses import dataclass

import numpy as np

from clarm.analysis import equations, operating
from clarm.analysis.curves import Curve
from clarm.analysis.devices import DeviceError
from clarm.analysis.law import current_factor, resistance_factor
from clarm.analysis.stage import Currents, NoRoot, Offsets, Side, Sizes, bisect, response

# Corners of the gain grid: process section, resistor corner
SECTIONS = {"tt": "typical", "ss": "high", "ff": "low"}
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.80, 1.98)
NOMINAL_SUPPLY = 1.80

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

# One tt schematic two-tone run of the whole mixer may take 150 s of a core at 40 ps, and the mixer
# may hold 650 instances, so that its extracted run stays within the 190 s of design review DR19
CORE_BUDGET_S = 150.0
INSTANCE_BUDGET = 650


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
    tail_target: float
    follower_gate: float


def sides(table, design, section, resistor_corner, temperature, card=False, offsets=(Offsets(), Offsets()),
          quasi_scale=1.0, supply=NOMINAL_SUPPLY):
    """Both sides of the stage at a corner and supply, with the law's currents, at their operating point."""
    factor = current_factor(design.law, resistor_corner, temperature, card)
    currents = design.currents.scaled(factor)
    found, _point = operating.sides(table, design, section, temperature, supply, currents,
                                    load(design, resistor_corner, temperature, card), offsets, quasi_scale)
    return found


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
    supply: float = NOMINAL_SUPPLY


def supply_current_ma(design, factor):
    """The mixer's supply current at a law factor, bias block included, in mA."""
    side = design.currents.scaled(factor).side
    return 1e3 * (2 * side + design.bias_current * design.bias_block_ratio * factor)


def corner_point(table, design, section, temperature, card=False, supply=NOMINAL_SUPPLY):
    """Gain, IIP3 and the common-mode square term against a plain pair, at one grid point."""
    resistor_corner = SECTIONS[section]
    positive, negative = sides(table, design, section, resistor_corner, temperature, card, supply=supply)
    fitted = response(positive, negative)
    reference = fitted.gilbert_square * abs(fitted.gm / fitted.gilbert_gm)
    factor = current_factor(design.law, resistor_corner, temperature, card)
    return CornerPoint(section, temperature, gain_db(fitted, load(design, resistor_corner, temperature, card)),
                       iip3_dbm(fitted), fitted.square / reference if reference else math.inf,
                       supply_current_ma(design, factor), supply)


def gain_grid(table, design, card=False):
    """Every point of the 3 x 3 grid of temperature and supply, by section."""
    return {section: [corner_point(table, design, section, temperature, card, supply)
                      for temperature in TEMPERATURES for supply in SUPPLIES] for section in SECTIONS}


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
    section, resistor_corner, supply, temperature = CORNERS[corner]
    amplitude = equations.emf_amplitude(TONE_DBM)
    r_load = load(design, resistor_corner, temperature)

    # Take each tail's square term and leak it through its switch pair and the loads
    positive, negative = sides(table, design, section, resistor_corner, temperature, offsets=offsets,
                               quasi_scale=quasi_scale, supply=supply)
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


# Least margin above saturation of every device at every grid point, in V (design review DR20)
SATURATION_MARGIN = 0.15

# Sinks and sources of the follower nodes: plain mirrors in fingers of W by L in um. Each sink is
# 8 fingers on a reference of 4, each source 16 fingers on a reference of 2. A cascode under the
# tail node kept 0.134 V and one under the follower node 0.080 V, so both go
SINK_FINGER = (4.0, 1.0)
SINK_REFERENCE_FINGERS = 4
SINK_OUTPUT_FINGERS = 8
SOURCE_FINGER = (5.0, 0.5)
SOURCE_OUTPUT_FINGERS = 16


def saturation(curve, current, width):
    """VDS at the edge of saturation, 2 / (gm/ID), of a device carrying current."""
    return 2 / curve.gm_id(curve.vgs_at(current / width))


def margins(table, design, section, temperature, supply):
    """Each device's VDS above its saturation edge at one grid point, in V, by branch."""
    resistor_corner = SECTIONS[section]
    factor = current_factor(design.law, resistor_corner, temperature)
    currents = design.currents.scaled(factor)
    point = operating.solve(table, design, section, temperature, supply, currents,
                            load(design, resistor_corner, temperature))
    devices = operating.Devices(table, design, section, temperature)
    sizes = design.sizes
    quasi_vsd = point.source_node - point.tail
    switch_current = point.tail_current / 2
    sink = Curve.of(table, "nfet_01v8", section, temperature, SINK_FINGER[1], vds=0.4)
    source = Curve.of(table, design.quasi_device, section, temperature, SOURCE_FINGER[1], vds=0.5)
    return {
        "input device": point.input_vds - saturation(devices.input(point.input_vds), point.input, sizes.input_width),
        "switch": point.switch_drain - point.tail - saturation(
            devices.switch(point.switch_drain - point.tail), switch_current, design.switch_width),
        "quasi device": quasi_vsd - saturation(devices.quasi(quasi_vsd), point.quasi, sizes.quasi_width),
        "follower": point.source_node - saturation(devices.follower(point.source_node), point.follower,
                                                   sizes.follower_width),
        "sink": point.tail - saturation(sink, point.sink, SINK_OUTPUT_FINGERS * SINK_FINGER[0]),
        "source of the follower node": supply - point.source_node - saturation(
            source, currents.quasi + currents.follower, SOURCE_OUTPUT_FINGERS * SOURCE_FINGER[0]),
    }


def least_margins(table, design):
    """The least margin of each device over every grid point of every section, and where it lies."""
    least = {}
    for section in SECTIONS:
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                for branch, margin in margins(table, design, section, temperature, supply).items():
                    if branch not in least or margin < least[branch][0]:
                        least[branch] = (margin, section, temperature, supply)
    return least


# Keep the quasi device at 0.55 V of VSG or more, out of deep weak inversion
QUASI_LEAST_VSG = 0.55


def solve_quasi(table, design, step=1e-6, passes=3):
    """Quasi current and width that cancel the linear common-mode term and least leave the square term.

    For each quasi current on a grid of step the width that cancels the
    linear term is found by bisection, and the current whose square term is
    smallest is kept. Each device's curve is taken at its drain voltage in
    the operating point of the last pass's design, and the passes repeat
    with the new design's drain voltages. The replicas set every gate bias.
    """
    devices = operating.Devices(table, design, "tt", 27.0)
    drains = (design.tail_target - design.currents.input * design.sizes.degeneration, 0.4, 0.9)
    best = None
    for _pass in range(passes):
        nfet, quasi, follower = devices.input(drains[0]), devices.quasi(drains[1]), devices.follower(drains[2])
        best = scan_quasi(devices, design, nfet, quasi, follower, step)
        trial = Design(**{**design.__dict__, "sizes": best[2], "currents": best[1]})
        point = operating.solve(table, trial, "tt", 27.0, NOMINAL_SUPPLY, best[1], load(trial, "typical", 27.0))
        drains = (point.input_vds, point.source_node - point.tail, point.source_node)
    return best[1], best[2]


def scan_quasi(devices, design, nfet, quasi, follower, step):
    """The best (square term, currents, sizes) on fixed curves."""
    def with_quasi(current, width):
        currents = Currents(design.currents.input, current, design.currents.follower, design.currents.sink)
        return currents, Sizes(**{**design.sizes.__dict__, "quasi_width": width})

    def side_for(current, width):
        currents, sizes = with_quasi(current, width)
        b1, _lo_gate, quasi_gate = operating.replica_biases(devices, sizes, currents, design.switch_width,
                                                            design.tail_target, design.follower_gate)
        return Side(nfet, quasi, follower, sizes, currents, biases=(b1, quasi_gate, design.follower_gate))

    def linear_residue(current, width):
        side = side_for(current, width)
        delta = 1e-3
        common = [side.input_current(side.input_bias + v) - side.quasi_current(side.follower_bias + v)
                  for v in (-delta, delta)]
        return (common[1] - common[0]) / (2 * delta)

    def square_at(current):
        low = current / quasi.id_w(float(quasi.vgs[-1]) - 0.05)
        high = current / quasi.id_w(QUASI_LEAST_VSG)
        try:
            width = bisect(lambda w: linear_residue(current, w), low, high, count=50)
            side = side_for(current, width)
        except (NoRoot, DeviceError):
            return None
        currents, sizes = with_quasi(current, width)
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
    return best
