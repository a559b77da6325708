"""Assemble rows of islands into a cell.

One row keeps its outer side down. A second row is mirrored above the first,
so the two inner sides face each other and the outer sides face the ring.
Buses run the full width of the cell; a net with buses in more than one place
gets a vertical metal 3 trunk on the right with a via at each bus. The whole
cell sits inside one closed p-tap ring tied to VSS, and every port is labelled
on its metal in the top cell.
"""

from clarm.layout import rules as r
from clarm.layout.guard_ring import draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect

ROW_GAP = 600
TRUNK_WIDTH = 400
TRUNK_PITCH = TRUNK_WIDTH + 400
TRUNK_START = 700
RING_MARGIN = 500


def assemble(name, rows):
    """Place one or two rows, add buses, trunks and the ring; return the Layout."""
    if len(rows) not in (1, 2):
        raise LayoutError(f"cell {name} has {len(rows)} rows, one or two are drawn")
    layout = Layout(name)
    placed = []

    # Place rows, the second mirrored above the first
    bottom = rows[0]
    layout.extend(bottom.layout)
    placed.append({key: span for key, span in bottom.buses.items()})
    ring_bottom = bottom.ring_y
    ring_top = bottom.top_y + RING_MARGIN
    if len(rows) == 2:
        top = rows[1]
        axis = max(bottom.top_y, top.top_y) + ROW_GAP // 2
        layout.extend(top.layout.mirrored_y(axis))
        placed.append({key: (2 * axis - span[1], 2 * axis - span[0])
                       for key, span in top.buses.items()})
        ring_top = 2 * axis - top.ring_y
    x0 = min(row.x0 for row in rows)
    x1 = max(row.x1 for row in rows)

    # Collect the bus pieces of each net
    pieces = {}
    for buses in placed:
        for (net, _side), span in buses.items():
            pieces.setdefault(net, []).append(span)
    trunked = sorted(net for net, spans in pieces.items() if len(spans) > 1)
    trunk_x = {net: x1 + TRUNK_START + index * TRUNK_PITCH for index, net in enumerate(trunked)}

    # Buses on metal 2, trunks on metal 3
    half = r.VIA2_DRAWN // 2
    for net, spans in sorted(pieces.items()):
        end = trunk_x[net] + half + 100 if net in trunk_x else x1
        for y0, y1 in spans:
            bus = layout.paint("metal2", Rect(x0, y0, end, y1))
            if net not in trunk_x:
                layout.label(net, "metal2", bus)
        if net in trunk_x:
            centre = trunk_x[net]
            low = min(y0 for y0, _ in spans)
            high = max(y1 for _, y1 in spans)
            trunk = layout.paint("metal3", Rect(centre - TRUNK_WIDTH // 2, low - 100,
                                                centre + TRUNK_WIDTH // 2, high + 100))
            for y0, y1 in spans:
                middle = (y0 + y1) // 2
                layout.paint("via2", Rect(centre - half, middle - half, centre + half, middle + half))
            layout.label(net, "metal3", trunk)
    right = max([x1] + [x + TRUNK_WIDTH // 2 + 100 for x in trunk_x.values()])

    # Closed p-tap ring around everything
    draw_ring(layout, Rect(x0 - RING_MARGIN, ring_bottom, right + RING_MARGIN, ring_top))
    return layout
