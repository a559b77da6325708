"""Assemble rows of islands into a cell."""

from clarm.layout import rules as r
from clarm.layout.guard_ring import RING_WIDTH, draw_nwell_ring, draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect
from clarm.layout.mos import via2_span

# Space the rows, trunks, ring and port labels
ROW_GAP = 800
TRUNK_WIDTH = 400
TRUNK_PITCH = TRUNK_WIDTH + 400
TRUNK_START = 700
RING_MARGIN = 500
LABEL_LENGTH = 1000

# Tie the bus of an nfet cell's VSS, or a pfet cell's VDD, to its inner ring
SHIELDS = {"n": "VSS", "p": "VDD"}


def assemble(name, rows, left=(), right=(), polarity="n"):
    """Place one or two rows, add buses, trunks and the rings; return the Layout.

    A second row is mirrored above the first, so that the inner sides face
    each other. A net with more than one bus gets a metal 2 trunk beyond the
    rows, on the side whose list names it, in that order outwards. A bus of
    the shield net is tied to the ring at both ends and labelled in its
    middle, so that the cell's port for that net sits on the bus. An nfet
    cell has one p-tap ring on VSS. A pfet cell has an n-tap ring on VDD on
    its n-well, where the dummies and the VDD buses end, inside a p-tap ring
    on VSS.
    """
    if len(rows) not in (1, 2):
        raise LayoutError(f"cell {name} has {len(rows)} rows, one or two are drawn")
    if polarity not in SHIELDS:
        raise LayoutError(f"cell {name}: polarity {polarity!r} is neither n nor p")
    shield = SHIELDS[polarity]
    layout = Layout(name)

    # Place rows, the second mirrored above the first
    bottom = rows[0]
    layout.extend(bottom.layout)
    pieces = [(net, y0, y1) for net, _side, y0, y1 in bottom.buses]
    ring_bottom, ring_top = bottom.outer_y, bottom.inner_y
    if len(rows) == 2:
        top = rows[1]
        axis = max(bottom.inner_edge, top.inner_edge) + ROW_GAP // 2
        layout.extend(top.layout.mirrored_y(axis))
        pieces += [(net, 2 * axis - y1, 2 * axis - y0) for net, _side, y0, y1 in top.buses]
        ring_top = 2 * axis - top.outer_y
    x0 = min(row.x0 for row in rows)
    x1 = max(row.x1 for row in rows)

    # Collect the bus pieces of each net
    spans = {}
    for net, y0, y1 in pieces:
        spans.setdefault(net, []).append((y0, y1))
    trunked = sorted(net for net, found in spans.items() if len(found) > 1 and net != shield)
    unplaced = sorted(set(trunked) - set(left) - set(right))
    if unplaced:
        raise LayoutError(f"cell {name}: net {unplaced[0]} has buses in several places and no trunk side")
    trunk_x = {net: x0 - TRUNK_START - index * TRUNK_PITCH for index, net in enumerate(n for n in left if n in spans)}
    trunk_x.update({net: x1 + TRUNK_START + index * TRUNK_PITCH
                    for index, net in enumerate(n for n in right if n in spans)})
    outer_x0 = min([x0] + [x - TRUNK_WIDTH // 2 for x in trunk_x.values()])
    outer_x1 = max([x1] + [x + TRUNK_WIDTH // 2 for x in trunk_x.values()])
    ring = Rect(outer_x0 - RING_MARGIN, ring_bottom, outer_x1 + RING_MARGIN, ring_top)

    # Run the buses on metal 3 to their trunks, and shields to the ring
    for net, found in sorted(spans.items()):
        start, end = x0, x1
        if net in trunk_x:
            start = min(x0, trunk_x[net] - TRUNK_WIDTH // 2)
            end = max(x1, trunk_x[net] + TRUNK_WIDTH // 2)
        if net == shield:
            start, end = ring.x0 - RING_WIDTH, ring.x1 + RING_WIDTH
        for y0, y1 in found:
            bus = layout.paint("metal3", Rect(start, y0, end, y1))
            if net == shield:
                tie_shield(layout, ring, y0, y1)
            if net not in trunk_x:
                middle = (x0 + x1) // 2 // r.GRID * r.GRID
                layout.label(net, "metal3", Rect(middle - LABEL_LENGTH // 2, bus.y0,
                                                 middle + LABEL_LENGTH // 2, bus.y1))

    # Join each net's buses with a metal 2 trunk
    half = r.VIA2_DRAWN // 2
    for net, centre in sorted(trunk_x.items()):
        vias = [via2_span(span) for span in spans[net]]
        for low, high in vias:
            layout.paint("via2", Rect(centre - half, low, centre + half, high))
        low = min(low for low, _high in vias) - r.VIA2_END_EXTRA
        high = max(high for _low, high in vias) + r.VIA2_END_EXTRA
        trunk = layout.paint("metal2", Rect(centre - TRUNK_WIDTH // 2, low, centre + TRUNK_WIDTH // 2, high))
        middle = (low + high) // 2 // r.GRID * r.GRID
        layout.label(net, "metal2", Rect(trunk.x0, middle - LABEL_LENGTH // 2, trunk.x1, middle + LABEL_LENGTH // 2))

    # Close a p-tap ring around everything, outside the n-well of a pfet cell
    if polarity == "p":
        well = draw_nwell_ring(layout, ring)
        space = r.PTAP_TO_NWELL
        ring = Rect(well.x0 - space, well.y0 - space, well.x1 + space, well.y1 + space)
    draw_ring(layout, ring)
    return layout


def tie_shield(layout, ring, y0, y1):
    """Tie a shield bus to both vertical sides of the ring through via 1 and via 2."""
    middle = (y0 + y1) // 2
    low, high = via2_span((y0, y1))
    for centre in (ring.x0 - RING_WIDTH // 2, ring.x1 + RING_WIDTH // 2):
        # Stack via 1 and via 2 over the ring's mcon line on a metal 2 patch
        half = r.VIA1_DRAWN // 2
        layout.paint("via1", Rect(centre - half, middle - half, centre + half, middle + half))
        layout.paint("metal2", Rect(centre - TRUNK_WIDTH // 2, y0, centre + TRUNK_WIDTH // 2, y1))
        layout.paint("via2", Rect(centre - r.VIA2_DRAWN // 2, low, centre + r.VIA2_DRAWN // 2, high))
