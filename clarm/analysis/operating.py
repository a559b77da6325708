"""Operating point of the Gm stage and its replicas, each device at its own drain voltage.

The bias scheme holds every branch current at the drain voltage that the
branch really sees. Each replica of about 1:16 has its drain at the voltage of the
device it copies, and a loop drives its gate until it carries its share:

| Node | Set by | So that |
| --- | --- | --- |
| tail target VT | IB_SWITCH of the bias block through a res_xhigh_po string, so PTAT | the input devices, the quasi devices and the sinks keep their margins |
| LO gates | a diode-connected switch replica of about 1:16 whose source sits on VT | the tail node sits at VT |
| B1, input gates | a loop that holds the input replica's drain at VT with its share of the input current | the input device carries its replica's current at the replica's VDS |
| BF, follower gates | the tap of the same string, so PTAT too | the source node sits one follower VSG above it |
| BQ, quasi gates | a loop that holds the quasi replica's drain at VT with its share of the quasi current, its source on a node shared with a follower replica whose gate is on BF and drain on VSS | the quasi device and the follower carry their replicas' currents at their replicas' drain voltages |

The sinks and the sources of the follower nodes are plain 1:8 mirrors of
the bias block's outputs, ideal current sources here. The string carries
a PTAT current of the same resistor kind, so its voltages follow absolute
temperature and not the resistor corner: design.tail_target and
design.follower_gate are their values at 27 C. solve() finds the replicas' gate voltages, then the
stage's tail node, source nodes and branch currents with every device on
its own table curve at its own drain voltage: the input device at the tail
less its degeneration, the switch at the load's foot less the tail, the
quasi device at the source node less the tail and the follower at its
source node. The tail settles where the switches take what the input
device, the quasi device and the sink leave them, a little off VT since the
switches sit at another drain voltage than their replica.
"""

from dataclasses import dataclass

from clarm.analysis.curves import Curve
from clarm.analysis.devices import DeviceError
from clarm.analysis.stage import NoRoot, Offsets, Side, bisect

# Table range of drain voltages, and the iteration limits of the fixed points
VDS_LOW = 0.10
VDS_HIGH = 1.50
ITERATIONS = 60
TOLERANCE = 1e-7


@dataclass(frozen=True)
class Point:
    """Node voltages in V and branch currents in A of one side at one corner and supply."""

    input_gate: float
    lo_gate: float
    quasi_gate: float
    follower_gate: float
    tail: float
    source_node: float
    switch_drain: float
    input: float
    quasi: float
    follower: float
    sink: float

    @property
    def tail_current(self):
        return self.sink + self.input - self.quasi

    @property
    def input_vds(self):
        return self.tail - self.input * self.degeneration

    degeneration: float = 0.0


def fixed_point(function, start, what):
    """The value v with v = function(v), by plain iteration."""
    value = start
    for _step in range(ITERATIONS):
        following = function(value)
        if abs(following - value) < TOLERANCE:
            return following
        value = following
    raise NoRoot(f"{what} does not settle, last {value:.6g} V")


class Devices:
    """The table curves of the stage's devices at one corner, at any drain voltage."""

    def __init__(self, table, design, section, temperature):
        self.table, self.section, self.temperature = table, section, temperature
        self.design = design

    def curve(self, device, length, vds):
        if not VDS_LOW <= vds <= VDS_HIGH:
            raise DeviceError(f"{device} L = {length:g} um needs VDS = {vds:.3f} V at {self.section} "
                              f"{self.temperature:g} C, outside the table's {VDS_LOW:g} to {VDS_HIGH:g} V")
        return Curve.of(self.table, device, self.section, self.temperature, length, vds=vds)

    def input(self, vds):
        return self.curve(self.design.input_device, self.design.sizes.input_length, vds)

    def quasi(self, vds):
        return self.curve(self.design.quasi_device, self.design.sizes.quasi_length, vds)

    def follower(self, vds):
        return self.curve(self.design.quasi_device, self.design.sizes.follower_length, vds)

    def switch(self, vds):
        return self.curve("nfet_01v8", self.design.switch_length, vds)


def replica_biases(devices, sizes, currents, switch_width, tail_target, follower_gate):
    """B1, the LO gate and BQ from the replicas, which scale every width and current alike."""
    degeneration = sizes.degeneration

    # Input replica, its drain held at the tail target
    input_vds = tail_target - currents.input * degeneration
    b1 = devices.input(input_vds).vgs_at(currents.input / sizes.input_width) + currents.input * degeneration

    # Switch replica, diode-connected with its source on the tail target
    density = currents.tail / 2 / switch_width
    switch_vgs = fixed_point(lambda vgs: devices.switch(vgs).vgs_at(density), 0.6, "the switch replica's gate")

    # Follower replica on BF with its drain on VSS, then the quasi replica's gate at its drain voltage
    source = fixed_point(lambda node: follower_gate + devices.follower(node).vgs_at(
        currents.follower / sizes.follower_width), follower_gate + 0.7, "the replicas' source node")
    quasi_vsg = devices.quasi(source - tail_target).vgs_at(currents.quasi / sizes.quasi_width)
    return b1, tail_target + switch_vgs, source - quasi_vsg


# Absolute temperature of 27 C, where the string's voltages are given
REFERENCE_KELVIN = 300.15


def string_voltages(design, temperature):
    """The tail target and the follower gate at a temperature, both PTAT."""
    scale = (temperature + 273.15) / REFERENCE_KELVIN
    return design.tail_target * scale, design.follower_gate * scale


def solve(table, design, section, temperature, supply, currents, load_ohm, sizes=None):
    """The operating point of one side with the law's currents at one corner and supply."""
    sizes = sizes or design.sizes
    devices = Devices(table, design, section, temperature)
    tail_target, follower_gate = string_voltages(design, temperature)
    b1, lo_gate, quasi_gate = replica_biases(devices, sizes, currents, design.switch_width, tail_target,
                                             follower_gate)
    degeneration = sizes.degeneration

    def input_current(tail):
        def excess(current):
            vgs = b1 - current * degeneration
            curve = devices.input(tail - current * degeneration)
            return current - (curve.id_w(vgs) * sizes.input_width if vgs > curve.vgs[0] else 0.0)
        return bisect(excess, 0.0, 4 * currents.input)

    def source_node(tail):
        total = currents.quasi + currents.follower

        def excess(node):
            quasi = devices.quasi(node - tail)
            follower = devices.follower(node)
            flow = 0.0
            if node - quasi_gate > quasi.vgs[0]:
                flow += quasi.id_w(min(node - quasi_gate, quasi.vgs[-1])) * sizes.quasi_width
            if node - follower_gate > follower.vgs[0]:
                flow += follower.id_w(min(node - follower_gate, follower.vgs[-1])) * sizes.follower_width
            return flow - total
        node = bisect(excess, tail + VDS_LOW + 1e-6, min(supply, tail + VDS_HIGH, VDS_HIGH))
        quasi = devices.quasi(node - tail)
        return node, quasi.id_w(node - quasi_gate) * sizes.quasi_width

    # Settle the tail node, where the switches take what the input, quasi and sink leave them
    state = {}

    def tail_from(tail):
        current = input_current(tail)
        node, quasi = source_node(tail)
        switch_current = (currents.sink + current - quasi) / 2
        if switch_current <= 0:
            raise NoRoot(f"the switches carry no current at {section} {temperature:g} C")
        foot = supply - 2 * switch_current * load_ohm
        vgs = fixed_point(lambda value: devices.switch(foot - (lo_gate - value)).vgs_at(
            switch_current / design.switch_width), lo_gate - tail, "the switch's gate")
        state.update(input=current, quasi=quasi, node=node, drain=foot)
        return lo_gate - vgs
    tail = fixed_point(tail_from, tail_target, "the tail node")
    total = currents.quasi + currents.follower
    return Point(input_gate=b1, lo_gate=lo_gate, quasi_gate=quasi_gate, follower_gate=follower_gate, tail=tail,
                 source_node=state["node"], switch_drain=state["drain"], input=state["input"],
                 quasi=state["quasi"], follower=total - state["quasi"], sink=currents.sink,
                 degeneration=degeneration)


def sides(table, design, section, temperature, supply, currents, load_ohm, offsets=(Offsets(), Offsets()),
          quasi_scale=1.0):
    """Both sides of the stage at their operating point, each device's curve at its own drain voltage."""
    point = solve(table, design, section, temperature, supply, currents, load_ohm)
    devices = Devices(table, design, section, temperature)
    curves = (devices.input(point.input_vds), devices.quasi(point.source_node - point.tail),
              devices.follower(point.source_node))
    biases = (point.input_gate, point.quasi_gate, point.follower_gate)
    return tuple(Side(*curves, design.sizes, currents, offset, quasi_scale, biases) for offset in offsets), point
