"""Plain current mirrors.

A plain mirror is the lower row of a cascoded mirror alone: every device on
one island, interleaved in a symmetric order, with every source stripe
shared by two fingers. The bias draws it where an output's voltage leaves
no room for a cascode.
"""

from clarm.layout.assemble import assemble
from clarm.layout.cascode_mirror import SOURCE_BUS, SOURCES, device_names, mirror_drain, mirror_island, unit_counts
from clarm.layout.magic import LayoutError
from clarm.layout.mos import GATE_BUS_HEIGHT, Bus, draw_row


def ports(polarity, ratios):
    """Port names of a plain mirror cell, in the order of its template."""
    names = [mirror_drain(device) for device in device_names(ratios)] + ["G", "VSS"]
    return names + (["VDD"] if polarity == "p" else [])


def mirror(name, polarity, width, length, fingers, ratios):
    """Draw a plain mirror; sizes in nanometres.

    The drains DREF and D1 to D3 meet their buses above the row, each
    labelled on metal 3 in its middle, where the block reaches it. The source bus, VSS of an nfet mirror or
    VDD of a pfet mirror, is tied to the ring at both ends and labelled in
    its middle, where the block feeds it.
    """
    if polarity not in SOURCES:
        raise LayoutError(f"cell {name}: polarity {polarity!r} is neither n nor p")
    devices = device_names(ratios)
    counts = unit_counts(fingers, ratios)
    drains = [mirror_drain(device) for device in devices]

    # Draw the one row with its drains on the inner side
    row = draw_row(name, [mirror_island(devices, counts, SOURCES[polarity])],
                   [Bus(drain) for drain in drains],
                   [Bus(SOURCES[polarity], SOURCE_BUS), Bus("G", GATE_BUS_HEIGHT)],
                   width, length, polarity)
    return assemble(name, [row], polarity=polarity)
