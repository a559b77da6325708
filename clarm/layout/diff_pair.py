"""Differential pair in ABBA islands.

Each device's fingers sit in two diffusion islands of their own, in the order
A B B A, so that the two sources stay separate nets (design review DR3). The
common-source pair has two gates and two sources, the common-gate pair one
gate and two sources. Drains and gates leave on the inner side, sources on
the outer side.
"""

from clarm.layout.assemble import assemble
from clarm.layout.mos import Island, draw_row

PORTS = {
    "source": ["DA", "DB", "GA", "GB", "SA", "SB", "VSS"],
    "gate": ["DA", "DB", "G", "SA", "SB", "VSS"],
}


def device_island(device, gate, source, drain, fingers):
    """One island of one device: source and drain alternate between gates."""
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Island(nets=nets, gates=[gate] * fingers, devices=[device] * fingers)


def diff_pair(name, common, width, length, fingers):
    """Draw a common-source or common-gate pair; sizes in nanometres."""
    gate_a, gate_b = ("GA", "GB") if common == "source" else ("G", "G")
    a = device_island("A", gate_a, "SA", "DA", fingers)
    b = device_island("B", gate_b, "SB", "DB", fingers)
    inner = ["DA", "DB"] + sorted({gate_a, gate_b})
    row = draw_row(name, [a, b, b, a], inner, ["SA", "SB"], width, length)
    return assemble(name, [row])
