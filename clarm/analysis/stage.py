"""Common-mode remover Gm stage from device curves.

One side of the stage, for the RF_P input:

    M1   nfet, gate on RF_P, source through Rs to VSS, drain on the tail TAIL_P
    Mq   pfet quasi device, gate on a bias, source on node S, drain on TAIL_P
    Mf   pfet follower, gate on RF_N, source on node S, drain on VSS
    I_S  current source from VDD into S, I_q + I_f
    sink nfet current sink on TAIL_P, the quad's own DC current

The quad takes I_sink + i1 - iq from the tail. A rising RF_P raises i1, and
a falling RF_N pulls S down and cuts iq, so both add to the differential
current while their common-mode currents cancel (architecture, section
"Mixer block"). The model solves each device on its table curve with an
ideal current source and ideal replica biasing: at every corner the DC
currents are the law's, and the gate biases follow. Output resistance,
body effect and capacitance are left out.
"""

from dataclasses import dataclass

import numpy as np



@dataclass(frozen=True)
class Sizes:
    """Device widths in um and lengths in um of one side, and the degeneration in ohm."""

    input_width: float
    input_length: float
    quasi_width: float
    quasi_length: float
    follower_width: float
    follower_length: float
    degeneration: float


@dataclass(frozen=True)
class Currents:
    """DC currents of one side in A."""

    input: float
    quasi: float
    follower: float
    sink: float

    def scaled(self, factor):
        return Currents(self.input * factor, self.quasi * factor, self.follower * factor, self.sink * factor)

    @property
    def tail(self):
        return self.sink + self.input - self.quasi

    @property
    def side(self):
        """Supply current of one side: the tail through the loads, and the source into S."""
        return self.tail + self.quasi + self.follower


@dataclass(frozen=True)
class Offsets:
    """Threshold offsets in V of one side's devices, each added to the VGS it needs."""

    input: float = 0.0
    quasi: float = 0.0
    follower: float = 0.0


class NoRoot(ValueError):
    """A function that keeps one sign over the whole interval."""


def bisect(function, low, high, count=100):
    """Root of a monotonic function between low and high, rising or falling."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low < 0) == (at_high < 0):
        raise NoRoot(f"no sign change between {low:.6g} and {high:.6g} ({at_low:.3g}, {at_high:.3g})")
    rising = at_low < 0
    for _step in range(count):
        middle = (low + high) / 2
        if (function(middle) < 0) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Side:
    """One side of the stage at one corner, biased for its DC currents."""

    def __init__(self, nfet, pfet_quasi, pfet_follower, sizes, currents, offsets=Offsets(), quasi_scale=1.0,
                 biases=None):
        self.nfet = nfet
        self.quasi_curve = pfet_quasi
        self.follower_curve = pfet_follower
        self.sizes = sizes
        self.currents = currents
        self.offsets = offsets

        # Take the replicas' gate biases, input, quasi and follower, which know no offset
        if biases is not None:
            self.input_bias, self.quasi_bias, self.follower_bias = biases
        else:
            # Bias the input gate for its current, the follower gate at zero and the quasi gate for its current
            vgs = nfet.vgs_at(currents.input / sizes.input_width)
            self.input_bias = vgs + currents.input * sizes.degeneration
            follower_vsg = pfet_follower.vgs_at(currents.follower / sizes.follower_width)
            quasi_vsg = pfet_quasi.vgs_at(currents.quasi / sizes.quasi_width)
            self.quasi_bias = follower_vsg - quasi_vsg
            self.follower_bias = 0.0

        # Scale the quasi width after biasing, as a fault in the sizing file would
        self.quasi_width = sizes.quasi_width * quasi_scale

    def input_current(self, gate):
        """M1's current with its gate at gate, solved through Rs."""
        sizes = self.sizes
        offset = self.offsets.input

        def excess(current):
            vgs = gate - current * sizes.degeneration - offset
            low = float(self.nfet.vgs[0])
            available = self.nfet.id_w(max(vgs, low)) * sizes.input_width if vgs > low else 0.0
            return current - available
        return bisect(excess, 0.0, 20 * self.currents.input + 1e-3)

    def quasi_current(self, follower_gate):
        """Mq's current with the follower's gate at follower_gate, solved at node S."""
        total = self.currents.quasi + self.currents.follower
        low_limit = float(self.quasi_curve.vgs[0])

        def pfet(curve, width, vsg):
            return curve.id_w(min(vsg, float(curve.vgs[-1]))) * width if vsg > low_limit else 0.0

        def excess(node):
            follower = pfet(self.follower_curve, self.sizes.follower_width, node - follower_gate - self.offsets.follower)
            quasi = pfet(self.quasi_curve, self.quasi_width, node - self.quasi_bias - self.offsets.quasi)
            return follower + quasi - total
        node = bisect(excess, self.quasi_bias, self.quasi_bias + 1.5)
        return pfet(self.quasi_curve, self.quasi_width, node - self.quasi_bias - self.offsets.quasi)

    def tail(self, differential):
        """Tail current for a differential input, +v/2 on this side's input, -v/2 on the follower."""
        return (self.currents.sink + self.input_current(self.input_bias + differential / 2)
                - self.quasi_current(self.follower_bias - differential / 2))

    def input_alone(self, differential):
        """Tail current of the input device alone, as in a plain Gilbert pair."""
        return self.input_current(self.input_bias + differential / 2)


@dataclass(frozen=True)
class Response:
    """Polynomial coefficients of the stage against the differential input voltage."""

    gm: float
    cube: float
    square_positive: float
    square_negative: float
    gilbert_gm: float
    gilbert_square: float

    @property
    def square(self):
        """The common-mode square term, the mean of the two tails."""
        return (self.square_positive + self.square_negative) / 2


FIT_SPAN = 0.04
FIT_POINTS = 21


def fit(function, degree):
    """Coefficients of a polynomial fit of function over the fit span, lowest first."""
    voltages = np.linspace(-FIT_SPAN, FIT_SPAN, FIT_POINTS)
    values = np.array([function(v) for v in voltages])
    return np.polynomial.polynomial.polyfit(voltages, values, degree)


def response(positive, negative):
    """Fit the differential and common-mode terms of two sides; negative sees the inverted input."""
    differential = fit(lambda v: positive.tail(v) - negative.tail(-v), 5)
    square_positive = fit(positive.tail, 4)[2]
    square_negative = fit(lambda v: negative.tail(-v), 4)[2]
    gilbert = fit(lambda v: positive.input_alone(v) - negative.input_alone(-v), 5)
    gilbert_square = fit(positive.input_alone, 4)[2]
    return Response(gm=differential[1], cube=differential[3], square_positive=square_positive,
                    square_negative=square_negative, gilbert_gm=gilbert[1], gilbert_square=gilbert_square)

