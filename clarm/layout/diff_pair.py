"""Differential pair in ABBA islands."""

from clarm.layout.assemble import assemble
from clarm.layout.mos import GATE_BUS_HEIGHT, SOURCE_BUS_HEIGHT, Bus, Island, draw_row

PORTS = {
    "source": ["DA", "DB", "GA", "GB", "SA", "SB", "VSS"],
    "gate": ["DA", "DB", "G", "SA", "SB", "VSS"],
}


def device_island(gate, source, drain, fingers, side, end):
    """One island of one device: source and drain alternate between gates."""
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Island(nets=nets, gates=[gate] * fingers, devices=[gate] * fingers,
                  gate_sides=[side], gate_ends=[[end]], dummy_sides=("inner", "outer"))


def diff_pair(name, common, width, length, fingers):
    """Draw a common-source or common-gate pair; sizes in nanometres.

    Each device keeps two islands of its own, A B B A, so that the two
    sources stay apart (design review DR3). A's drain, B's source and A's
    gate meet their buses above the row, and B's drain, A's source and B's
    gate the mirror-image buses below it, so that each net crosses the same
    wires as its twin. The common-gate pair's G has a bus on each side, joined
    by a trunk.
    """
    gate_a, gate_b = ("GA", "GB") if common == "source" else ("G", "G")
    islands = [device_island(gate_a, "SA", "DA", fingers, "inner", "right"),
               device_island(gate_b, "SB", "DB", fingers, "outer", "left"),
               device_island(gate_b, "SB", "DB", fingers, "outer", "right"),
               device_island(gate_a, "SA", "DA", fingers, "inner", "left")]
    inner = [Bus("DA"), Bus("SB", SOURCE_BUS_HEIGHT), Bus(gate_a, GATE_BUS_HEIGHT)]
    outer = [Bus("DB"), Bus("SA", SOURCE_BUS_HEIGHT), Bus(gate_b, GATE_BUS_HEIGHT)]
    row = draw_row(name, islands, inner, outer, width, length)
    return assemble(name, [row], right=["G"])
