"""Ratioed pnp_05v5_W3p40L3p40 arrays."""

from clarm.layout import rules as r
from clarm.layout.guard_ring import RING_WIDTH, draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect

# Draw the emitter at the characterised 3.40 um square, which Magic extracts
# as sky130_fd_pr__pnp_05v5_W3p40L3p40 from its area of 11.56 um2
EMITTER = 3400

# Contact the emitter over its whole area, well inside licon.5c and li.5
EMITTER_CONTACT_INSET = 200

# Space the base ring from the emitter, and the well around the ring
BASE_GAP = r.TAP_TO_DIFF
WELL_HALF = EMITTER // 2 + BASE_GAP + RING_WIDTH + r.NWELL_ENCLOSE_NTAP

# Keep the wells of neighbouring units apart by nwell.2a at least
MIN_UNIT_GAP = 1270

# Keep the p-tap ring more than 400 nm from every well, since Magic grows the
# PNP marker 400 nm around the well and would spread it over a p-tap it meets
RING_GAP = 700

# Via arrays and straps
VIA_INSET = 500
STRAP_WIDTH = 1000
TRUNK_WIDTH = 2000
LABEL_LENGTH = 1000

# Dummy rings the generator draws around the nine units
DUMMY_RINGS = (1, 2)


def roles(rings):
    """Role of each unit by (column, row) about the centre: E1, E8 or dummy.

    The single unit sits in the centre, the eight others around it, and
    rings of dummies close the array.
    """
    reach = rings + 1
    found = {}
    for column in range(-reach, reach + 1):
        for row in range(-reach, reach + 1):
            if column == row == 0:
                found[(column, row)] = "E1"
            elif abs(column) <= 1 and abs(row) <= 1:
                found[(column, row)] = "E8"
            else:
                found[(column, row)] = "dummy"
    return found


def ports():
    """Port names in order."""
    return ["B", "E1", "E8", "VSS"]


def draw_unit(layout, x, y):
    """Paint one unit about its centre: emitter with its contacts up to a metal 2
    plate, base ring and well; return the emitter's box."""
    half = EMITTER // 2
    emitter = Rect(x - half, y - half, x + half, y + half)
    inset = EMITTER_CONTACT_INSET
    contacts = Rect(emitter.x0 + inset, emitter.y0 + inset, emitter.x1 - inset, emitter.y1 - inset)

    # Paint the emitter and its contacts through li and metal 1
    layout.paint("pdiff", emitter)
    layout.paint("pdc", contacts)
    layout.paint("li", emitter)
    layout.paint("mcon", contacts)
    layout.paint("metal1", emitter)

    # Raise the emitter to a metal 2 plate on every unit, dummies too
    vias = Rect(emitter.x0 + VIA_INSET, emitter.y0 + VIA_INSET, emitter.x1 - VIA_INSET, emitter.y1 - VIA_INSET)
    layout.paint("via1", vias)
    layout.paint("metal2", emitter)

    # Close the base's n-tap ring around the emitter, in the unit's own well
    reach = half + BASE_GAP
    draw_ring(layout, Rect(x - reach, y - reach, x + reach, y + reach), kind="n", label=False)
    layout.paint("pnp", Rect(x - WELL_HALF, y - WELL_HALF, x + WELL_HALF, y + WELL_HALF))
    return emitter


def pnp_array(name, rings, unit_gap):
    """Draw nine pnp_05v5_W3p40L3p40 units in rings of dummies; sizes in nanometres.

    The units stand on a square grid, each in its own well inside its own
    n-tap ring on the base B. The centre unit is E1 and the eight around it
    are E8. Every unit has the same emitter contacts up to a metal 2 plate,
    and each dummy's emitter is tied to its base ring.
    """
    if rings not in DUMMY_RINGS:
        raise LayoutError(f"{rings} dummy rings: the generator draws {' or '.join(map(str, DUMMY_RINGS))}")
    if unit_gap < MIN_UNIT_GAP:
        raise LayoutError(f"unit gap {unit_gap} nm is below nwell.2a's {MIN_UNIT_GAP} nm")
    if unit_gap % r.GRID:
        raise LayoutError(f"unit gap {unit_gap} nm is off the {r.GRID} nm grid")

    # Place the units about the centre unit at the origin
    layout = Layout(name)
    pitch = 2 * WELL_HALF + unit_gap
    reach = rings + 1
    ring = EMITTER // 2 + BASE_GAP
    half = STRAP_WIDTH // 2
    for (column, row), role in roles(rings).items():
        x, y = column * pitch, row * pitch
        emitter = draw_unit(layout, x, y)
        if role != "dummy":
            continue

        # Tie each dummy's emitter to its base ring on all four sides
        layout.paint("metal1", Rect(emitter.x1, y - half, x + ring, y + half))
        layout.paint("metal1", Rect(x - ring, y - half, emitter.x0, y + half))
        layout.paint("metal1", Rect(x - half, emitter.y1, x + half, y + ring))
        layout.paint("metal1", Rect(x - half, y - ring, x + half, emitter.y0))

    # Join neighbouring base rings on metal 1 across the well gaps
    for column in range(-reach, reach + 1):
        for row in range(-reach, reach + 1):
            x, y = column * pitch, row * pitch
            if column < reach:
                layout.paint("metal1", Rect(x + ring, y - half, x + pitch - ring, y + half))
            if row < reach:
                layout.paint("metal1", Rect(x - half, y + ring, x + half, y + pitch - ring))

    # Join the eight E8 plates on metal 2 along the sides of the inner square
    layout.paint("metal2", Rect(-pitch - half, -pitch - half, pitch + half, -pitch + half))
    layout.paint("metal2", Rect(-pitch - half, pitch - half, pitch + half, pitch + half))
    layout.paint("metal2", Rect(-pitch - half, -pitch - half, -pitch + half, pitch + half))
    layout.paint("metal2", Rect(pitch - half, -pitch - half, pitch + half, pitch + half))

    # Raise E1 at the centre and E8 at the unit below it to metal 3
    edge = reach * pitch + WELL_HALF + RING_GAP
    for y in (0, -pitch):
        plate = Rect(-EMITTER // 2, y - EMITTER // 2, EMITTER // 2, y + EMITTER // 2)
        layout.paint("via2", Rect(plate.x0 + VIA_INSET, plate.y0 + VIA_INSET,
                                  plate.x1 - VIA_INSET, plate.y1 - VIA_INSET))
        layout.paint("metal3", plate)

    # Run E1's trunk up and E8's down to the ring, with E8's narrowed in the
    # ratio of the lengths beyond the plates so that both trunks, which carry
    # equal currents, hold the same count of squares. Round the width to
    # 10 nm, so that the centred trunk's edges stay on the 5 nm grid
    single_length = edge - EMITTER // 2
    group_length = edge - pitch - EMITTER // 2
    group_width = round(TRUNK_WIDTH * group_length / single_length / (2 * r.GRID)) * (2 * r.GRID)
    if group_width < r.MET3_WIDTH:
        raise LayoutError(f"E8 trunk of {group_width} nm is narrower than metal 3 allows")
    e1_trunk = layout.paint("metal3", Rect(-TRUNK_WIDTH // 2, 0, TRUNK_WIDTH // 2, edge))
    e8_trunk = layout.paint("metal3", Rect(-group_width // 2, -edge, group_width // 2, -pitch))

    # Label B on the plate of the middle dummy on the left, and E1 and E8 at their trunks' ends
    left = -reach * pitch
    layout.label("B", "metal2", Rect(left - EMITTER // 2, -EMITTER // 2, left + EMITTER // 2, EMITTER // 2))
    layout.label("E1", "metal3", Rect(e1_trunk.x0, edge - LABEL_LENGTH, e1_trunk.x1, edge))
    layout.label("E8", "metal3", Rect(e8_trunk.x0, -edge, e8_trunk.x1, -edge + LABEL_LENGTH))

    # Close the p-tap ring on VSS, the collector, around everything
    draw_ring(layout, Rect(-edge, -edge, edge, edge))
    return layout
