"""Interdigitated res_xhigh_po arrays."""

from clarm.layout import rules as r
from clarm.layout.guard_ring import RING_WIDTH, draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect
from clarm.layout.mos import Bus, riser, stack

# Unit widths of the kit's res_xhigh_po models
UNIT_WIDTHS = (350, 690, 1410, 2850, 5730)

# Draw each head as long as one 2.0 um licon slot and its 80 nm borders
HEAD_LENGTH = 2160

# Draw the body 160 nm shorter than the unit length, since extraction adds
# the 80 nm of poly.res marker that reaches into each head, as the kit's own
# generator does
MARKER_REACH = 80

# Keep the body at the uhrpoly width rule in length too
MIN_BODY = 350

# Space the units wider than the 480 nm that the KLayout deck's poly.9 wants
# from a resistor to other poly, so that the p+ implant that Magic grows
# 110 nm around each unit leaves gaps of 480 nm, above psd.2
UNIT_GAP = 700

# Contact each head over its whole length
MCON_INSET = 60
VIA1_MIN_WIDTH = r.VIA1_DRAWN
VIA1_SIDE_INSET = 45

# Stack the buses and joint tracks beyond the heads
BUS_GAP = 500
END_BUS_HEIGHT = 800
JOINT_HEIGHT = 400

# Keep the ring well clear of the resistors and buses
RING_GAP = 1000
RING_MARGIN = 500
LABEL_LENGTH = 1000


def sequence(resistors, units):
    """Resistor index of each unit along the row, dummies left out.

    The first half runs round-robin over the resistors and the second half
    is its mirror image, so every resistor has its centroid at the row's middle.
    """
    half = [index % resistors for index in range(resistors * units // 2)]
    return half + half[::-1]


def unit_nets(order, resistors, units, connection):
    """Net of the top and bottom head of each unit in row order.

    A parallel resistor has every top head on R<k>_A and every bottom head on
    R<k>_B. A series resistor chains its units in row order, alternately at
    the top and the bottom heads, through joints R<k>_J<j>, so that with an
    even count both ends lie at the bottom.
    """
    nets = [None] * len(order)
    for resistor in range(resistors):
        name = f"R{resistor + 1}"
        positions = [index for index, owner in enumerate(order) if owner == resistor]
        if len(positions) != units:
            raise LayoutError(f"resistor {name} has {len(positions)} units, not {units}")
        for step, position in enumerate(positions):
            if connection == "parallel":
                nets[position] = (f"{name}_A", f"{name}_B")
                continue

            # Name the joints on either side of this unit
            before = f"{name}_J{step - 1}" if step > 0 else f"{name}_A"
            after = f"{name}_J{step}" if step < units - 1 else f"{name}_B"
            if step % 2 == 0:
                nets[position] = (after, before)
            else:
                nets[position] = (before, after)
    return nets


def slots(resistors, units, connection):
    """Bus slots above and below the row, nearest first.

    The end buses of resistor k lie at slots whose indices add up to the same
    sum for every resistor, so that each resistor's two risers have the same
    total length.
    """
    names = [f"R{index + 1}" for index in range(resistors)]
    if connection == "parallel":
        top = [Bus(f"{name}_A", END_BUS_HEIGHT) for name in names]
        bottom = [Bus(f"{name}_B", END_BUS_HEIGHT) for name in reversed(names)]
        return top, bottom

    # Give each series joint its own track, top joints above and bottom joints below
    top = [Bus(f"{name}_J{step}", JOINT_HEIGHT) for name in names for step in range(0, units - 1, 2)]
    bottom = [Bus(f"{name}_J{step}", JOINT_HEIGHT) for name in names for step in range(1, units - 1, 2)]
    bottom += [Bus(f"{name}_A", END_BUS_HEIGHT) for name in names]
    bottom += [Bus(f"{name}_B", END_BUS_HEIGHT) for name in reversed(names)]
    return top, bottom


def ports(resistors):
    """Port names in order."""
    return [f"R{index + 1}_{end}" for index in range(resistors) for end in "AB"] + ["VSS"]


def draw_unit(layout, left, width, length):
    """Paint one unit's body of the given length, its two heads and their li, mcon
    and metal 1; return the heads."""
    right = left + width
    layout.paint("xpolyres", Rect(left, 0, right, length))
    heads = {"top": Rect(left, length, right, length + HEAD_LENGTH),
             "bottom": Rect(left, -HEAD_LENGTH, right, 0)}
    for head in heads.values():
        layout.paint("xpc", head)
        layout.paint("li", head)
        layout.paint("mcon", Rect(head.x0 + MCON_INSET, head.y0 + MCON_INSET,
                                  head.x1 - MCON_INSET, head.y1 - MCON_INSET))
        layout.paint("metal1", head)
    return heads


def riser_width(width):
    """Width of a head's via 1 and of its metal 2 riser."""
    via = max(VIA1_MIN_WIDTH, width - 2 * VIA1_SIDE_INSET)
    return via, max(r.VIA2_DRAWN, via)


def res_array(name, unit_width, unit_length, resistors, units, connection):
    """Draw a row of res_xhigh_po units; sizes in nanometres.

    The units stand vertically in one row, interdigitated so that every
    resistor has its centroid at the row's middle, with a dummy unit on VSS
    at each end. Every head is contacted over its whole length and rises on
    metal 2 to a metal 3 bus or joint track.
    """
    if unit_width not in UNIT_WIDTHS:
        raise LayoutError(f"unit width {unit_width} nm is not one of the kit's {list(UNIT_WIDTHS)}")
    body = unit_length - 2 * MARKER_REACH
    if body < MIN_BODY:
        raise LayoutError(f"unit length {unit_length} nm draws a body shorter than {MIN_BODY} nm")

    # Keep the centroid, at half the body length, on the 5 nm grid
    if unit_length % (2 * r.GRID):
        raise LayoutError(f"unit length {unit_length} nm is not a multiple of {2 * r.GRID} nm")
    if resistors < 2 or units < 2 or units % 2:
        raise LayoutError(f"{resistors} resistors of {units} units: need two or more of an even count")
    if connection not in ("series", "parallel"):
        raise LayoutError(f"connection {connection!r} is neither series nor parallel")

    # Order the units and name their heads' nets
    order = sequence(resistors, units)
    nets = unit_nets(order, resistors, units, connection)
    top, bottom = slots(resistors, units, connection)
    pitch = unit_width + UNIT_GAP
    if pitch % (2 * r.GRID):
        raise LayoutError(f"unit pitch {pitch} nm puts the centroid off the 5 nm grid")

    # Place the slots beyond the heads
    spans = {}
    upper = stack(top, body + HEAD_LENGTH + BUS_GAP, True)
    lower = stack(bottom, -HEAD_LENGTH - BUS_GAP, False)
    for net, y0, y1 in upper + lower:
        spans[net] = (y0, y1)

    # Paint the dummies and the units, and raise each unit's heads to their slots
    layout = Layout(name)
    via_width, rise_width = riser_width(unit_width)
    columns = {}
    dummy_heads = []
    for position in range(len(order) + 2):
        left = position * pitch
        heads = draw_unit(layout, left, unit_width, body)
        if position == 0 or position == len(order) + 1:
            dummy_heads.append(heads)
            continue
        centre = left + unit_width // 2
        for side, net in zip(("top", "bottom"), nets[position - 1]):
            head = heads[side]
            half = via_width // 2
            layout.paint("via1", Rect(centre - half, head.y0 + r.VIA1_END_EXTRA,
                                      centre + half, head.y1 - r.VIA1_END_EXTRA))
            upwards = side == "top"
            layout.paint("metal2", Rect(centre - rise_width // 2, head.y0, centre + rise_width // 2, head.y1))
            riser(layout, centre, head.y0 if upwards else head.y1, spans[net], upwards, rise_width)
            columns.setdefault(net, []).append(centre)

    # Run the end buses across all units and each joint between its two units
    row_x0 = pitch
    row_x1 = len(order) * pitch + unit_width
    middle = (row_x0 + row_x1) // 2 // r.GRID * r.GRID
    for net, (y0, y1) in spans.items():
        if "_J" in net:
            found = columns[net]
            if len(found) != 2:
                raise LayoutError(f"joint {net} joins {len(found)} heads, not two")
            layout.paint("metal3", Rect(min(found) - rise_width // 2, y0, max(found) + rise_width // 2, y1))
        else:
            layout.paint("metal3", Rect(row_x0, y0, row_x1, y1))

    # Label the ends in port order
    for net in ports(resistors)[:-1]:
        y0, y1 = spans[net]
        layout.label(net, "metal3", Rect(middle - LABEL_LENGTH // 2, y0, middle + LABEL_LENGTH // 2, y1))

    # Close the p-tap ring around everything
    lowest = min(y0 for _net, y0, _y1 in lower)
    highest = max(y1 for _net, _y0, y1 in upper)
    inner = Rect(-RING_GAP, lowest - RING_MARGIN, (len(order) + 1) * pitch + unit_width + RING_GAP,
                 highest + RING_MARGIN)
    draw_ring(layout, inner)

    # Tie both heads of each dummy to the ring on metal 1
    for heads, toward in zip(dummy_heads, (inner.x0 - RING_WIDTH // 2, inner.x1 + RING_WIDTH // 2)):
        for head in heads.values():
            centre = (head.x0 + head.x1) // 2
            layout.paint("metal1", Rect(min(centre, toward), head.y0, max(centre, toward), head.y1))
    return layout
