"""Common-centroid cap_mim_m3_1 arrays.

The active units stand in a square array of an even side, inside a full ring
of dummy units at the same pitch. Each capacitor pairs with a partner that is
its image under a half turn about the array's centre, and the whole drawing,
wiring included, turns into itself under that half turn with the partners
swapped. So the two capacitors of a pair see the same parasitics.

Every active unit sits on one metal 3 sheet, the shared bottom plate BOTTOM.
The sheet needs no bottom-plate wiring between interleaved units, where each
capacitor's own plates would need metal 3 tracks of their own with 1.2 um of
clear metal 3 to every other plate. It also puts the bottom plate's larger
parasitic to the substrate on one net, which the block ties to a quiet
supply, and leaves each top plate with the small parasitic of metal 4.

The top plates are metal 4 over each unit. Every row holds the units of one
pair. The first capacitor of the pair reaches up to a lane in the row gap
above and runs right to its spine, the second reaches down to a lane in the
gap below and runs left. Each row gap therefore holds two metal 4 lanes,
and the lanes cross the dummy columns between the dummy units. With four
capacitors the outer rows hold the first pair and the middle rows the second
pair, so that the spines nest and never cross.

The dummy units share one metal 3 band on VSS. Each dummy ties its top plate
to the band through a via 3 beside it, and the band reaches the p-tap ring
through via stacks at its four corners.
"""

from clarm.layout import rules as r
from clarm.layout.guard_ring import RING_WIDTH, draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect
from clarm.layout.res_array import sequence

# Unit sides accepted by the generator. The kit's device generator goes to
# 30 um, but at 915 MHz the lanes of four capacitors of such units have a
# resistance that parts the pairs by several percent
MIN_SIDE = 2000
MAX_SIDE = 10000

# Space the units wider than capm.2a, so that two metal 4 lanes fit in each
# gap at the 400 nm that wide metal 4 wants (met4.5a)
GAP = 2200

# Inset the top-plate contact as the kit's device generator does, and cover
# it with metal 4 by 5 nm
CONTACT_INSET = 200
TOP_INSET = 195

# Surround each capm by metal 3 (capm.3 wants 140)
BOTTOM_SURROUND = 200

# Place the two lanes in a gap, 450 nm from the unit metal 4 and 490 nm apart
LANE_WIDTH = 600
LOWER_LANE = 255
UPPER_LANE = GAP - LOWER_LANE - LANE_WIDTH

# Tie each dummy's top plate through one via 3 that keeps 200 nm from its capm
VIA3 = 320
DUMMY_VIA_GAP = 200
DUMMY_PAD_WIDTH = 700
DUMMY_PAD_REACH = DUMMY_VIA_GAP + VIA3 + 50

# Let the dummy band reach 700 nm beyond the dummy units
BAND_OUTER = 700

# Stand the spines beyond the band
SPINE_GAP = 400
SPINE_WIDTH = 2000
SPINE_SPACE = 500

# Take BOTTOM out on metal 2 along the centre column gap, above and below
STRIP_WIDTH = 2000
STRIP_REACH = 2000
STRIP_VIA_WIDTH = r.VIA2_DRAWN

# Join the band's corners to the ring through via 2 and via 1
CORNER_VIA_MARGIN = 100
CORNER_METAL2 = 500

# Keep the ring clear of the spines and the strip
RING_GAP = 1000
LABEL_LENGTH = 1000


def row_pairs(side, capacitors):
    """Index of the capacitor pair that each row holds, bottom row first.

    Two capacitors share every row. Four capacitors put the first pair in the
    outer quarters of the rows and the second pair in the middle half.
    """
    if capacitors == 2:
        return [0] * side
    quarter = side // 4
    return [0 if row < quarter or row >= side - quarter else 1 for row in range(side)]


def pattern(side, capacitors):
    """Capacitor index of each active unit, as rows of columns, bottom row first.

    Each row holds its pair in the mirror-symmetric order of sequence(2, side
    / 2), with the pair swapped on odd rows. Row side - 1 - r is then row r
    turned half round with the pair swapped, so every capacitor has its
    centroid at the array's centre.
    """
    if capacitors not in (2, 4):
        raise LayoutError(f"{capacitors} capacitors: need 2 or 4, an even count that pairs under a half turn")
    if side < 4 or side % 4:
        raise LayoutError(f"array side {side}: need a multiple of 4")
    if (side // 2) % (capacitors // 2):
        raise LayoutError(f"array side {side} does not split its rows evenly among {capacitors // 2} pairs")
    order = sequence(2, side // 2)
    rows = []
    for row, pair in enumerate(row_pairs(side, capacitors)):
        first, second = 2 * pair, 2 * pair + 1
        if row % 2:
            first, second = second, first
        rows.append([first if slot == 0 else second for slot in order])
    return rows


def reaches_up(capacitor):
    """True when the capacitor's units reach up to the lane above, and so run right."""
    return capacitor % 2 == 0


def ports(capacitors):
    """Port names in order."""
    return [f"C{index + 1}_TOP" for index in range(capacitors)] + ["BOTTOM", "VSS"]


def mim_array(name, unit_side, side, capacitors):
    """Draw a square array of cap_mim_m3_1 units; sizes in nanometres.

    unit_side is the capm square's side, side the count of active units along
    each side of the array, and capacitors the count of capacitors that share
    them. The array's centre is the origin.
    """
    if not MIN_SIDE <= unit_side <= MAX_SIDE or unit_side % r.GRID:
        raise LayoutError(f"unit side {unit_side} nm is outside {MIN_SIDE} to {MAX_SIDE} nm or off the grid")
    rows = pattern(side, capacitors)
    pitch = unit_side + GAP
    layout = Layout(name)

    # Place unit column or row index on the axis, dummies at -1 and side
    def low(index):
        return (index - side // 2) * pitch + GAP // 2

    def unit_box(column, row):
        return Rect(low(column), low(row), low(column) + unit_side, low(row) + unit_side)

    def gap_bottom(gap):
        return low(gap) - GAP

    # Paint the active bottom sheet and every unit's capm, contact and metal 4
    reach = low(side - 1) + unit_side + BOTTOM_SURROUND
    layout.paint("metal3", Rect(-reach, -reach, reach, reach))
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            box = unit_box(column, row)
            layout.paint("mimcap", box)
            layout.paint("mimcc", Rect(box.x0 + CONTACT_INSET, box.y0 + CONTACT_INSET,
                                       box.x1 - CONTACT_INSET, box.y1 - CONTACT_INSET))
            layout.paint("metal4", Rect(box.x0 + TOP_INSET, box.y0 + TOP_INSET,
                                        box.x1 - TOP_INSET, box.y1 - TOP_INSET))

    # Paint the dummy band around the active sheet
    inner = low(side) - BOTTOM_SURROUND
    outer = low(side) + unit_side + BAND_OUTER
    band = [Rect(-outer, -outer, outer, -inner), Rect(-outer, inner, outer, outer),
            Rect(-outer, -inner, -inner, inner), Rect(inner, -inner, outer, inner)]
    for piece in band:
        layout.paint("metal3", piece)

    # Tie each dummy's top plate to the band, outwards in y on the top and bottom rows
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            if 0 <= row < side and 0 <= column < side:
                continue
            box = unit_box(column, row)
            if row in (-1, side):
                sign = 1 if row == side else -1
                middle = (box.x0 + box.x1) // 2
                face = box.y1 if sign > 0 else box.y0
                pad = sorted((face - sign * TOP_INSET, face + sign * DUMMY_PAD_REACH))
                via = sorted((face + sign * DUMMY_VIA_GAP, face + sign * (DUMMY_VIA_GAP + VIA3)))
                layout.paint("metal4", Rect(middle - DUMMY_PAD_WIDTH // 2, pad[0], middle + DUMMY_PAD_WIDTH // 2, pad[1]))
                layout.paint("via3", Rect(middle - VIA3 // 2, via[0], middle + VIA3 // 2, via[1]))
            else:
                sign = 1 if column == side else -1
                middle = (box.y0 + box.y1) // 2
                face = box.x1 if sign > 0 else box.x0
                pad = sorted((face - sign * TOP_INSET, face + sign * DUMMY_PAD_REACH))
                via = sorted((face + sign * DUMMY_VIA_GAP, face + sign * (DUMMY_VIA_GAP + VIA3)))
                layout.paint("metal4", Rect(pad[0], middle - DUMMY_PAD_WIDTH // 2, pad[1], middle + DUMMY_PAD_WIDTH // 2))
                layout.paint("via3", Rect(via[0], middle - VIA3 // 2, via[1], middle + VIA3 // 2))

    # Place the spines, the second pair's inside the first pair's
    pairs = capacitors // 2
    spine_x = {}
    for pair in range(pairs):
        start = outer + SPINE_GAP + (pairs - 1 - pair) * (SPINE_WIDTH + SPINE_SPACE)
        spine_x[2 * pair] = (start, start + SPINE_WIDTH)
        spine_x[2 * pair + 1] = (-start - SPINE_WIDTH, -start)

    # Reach each unit to its lane and run each lane to its spine
    spans = {}
    for row, owners in enumerate(rows):
        for capacitor in sorted(set(owners)):
            columns = [column for column, owner in enumerate(owners) if owner == capacitor]
            if reaches_up(capacitor):
                lane_y0 = gap_bottom(row + 1) + LOWER_LANE
                x0 = low(min(columns)) + TOP_INSET
                x1 = spine_x[capacitor][1]
            else:
                lane_y0 = gap_bottom(row) + UPPER_LANE
                x0 = spine_x[capacitor][0]
                x1 = low(max(columns)) + unit_side - TOP_INSET
            lane = Rect(x0, lane_y0, x1, lane_y0 + LANE_WIDTH)
            layout.paint("metal4", lane)
            low_y, high_y = spans.get(capacitor, (lane.y0, lane.y1))
            spans[capacitor] = (min(low_y, lane.y0), max(high_y, lane.y1))
            for column in columns:
                box = unit_box(column, row)
                if reaches_up(capacitor):
                    stub = Rect(box.x0 + TOP_INSET, box.y1 - TOP_INSET, box.x1 - TOP_INSET, lane.y0)
                else:
                    stub = Rect(box.x0 + TOP_INSET, lane.y1, box.x1 - TOP_INSET, box.y0 + TOP_INSET)
                layout.paint("metal4", stub)

    # Paint and label the spines
    for capacitor in range(capacitors):
        x0, x1 = spine_x[capacitor]
        y0, y1 = spans[capacitor]
        layout.paint("metal4", Rect(x0, y0, x1, y1))
        middle = (y0 + y1) // 2 // r.GRID * r.GRID
        layout.label(f"C{capacitor + 1}_TOP", "metal4",
                     Rect(x0, middle - LABEL_LENGTH // 2, x1, middle + LABEL_LENGTH // 2))

    # Take BOTTOM down to metal 2 in the centre column gap at every row, and out both ways
    strip = outer + STRIP_REACH
    layout.paint("metal2", Rect(-STRIP_WIDTH // 2, -strip, STRIP_WIDTH // 2, strip))
    half = STRIP_VIA_WIDTH // 2
    for row in range(side):
        middle = low(row) + unit_side // 2
        layout.paint("via2", Rect(-half, middle - half, half, middle + half))
    layout.label("BOTTOM", "metal2", Rect(-STRIP_WIDTH // 2, -strip, STRIP_WIDTH // 2, -strip + LABEL_LENGTH))

    # Close the p-tap ring around everything
    edge = max(spine_x[0][1], strip) + RING_GAP
    opening = Rect(-edge, -edge, edge, edge)
    draw_ring(layout, opening)

    # Join the band's corners to the ring through via 2, metal 2, via 1 and metal 1
    corner = low(side) + unit_side
    for x_sign in (-1, 1):
        for y_sign in (-1, 1):
            xs = sorted((x_sign * corner, x_sign * outer))
            ys = sorted((y_sign * corner, y_sign * outer))
            square = Rect(xs[0], ys[0], xs[1], ys[1])
            cx, cy = (square.x0 + square.x1) // 2, (square.y0 + square.y1) // 2
            for layer, size in (("via2", r.VIA2_DRAWN), ("metal2", CORNER_METAL2), ("via1", r.VIA1_DRAWN)):
                layout.paint(layer, Rect(cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2))
            to_ring = (x_sign * (edge + RING_WIDTH // 2), y_sign * (edge + RING_WIDTH // 2))
            xs = sorted((cx - x_sign * CORNER_METAL2 // 2, to_ring[0]))
            ys = sorted((cy - y_sign * CORNER_METAL2 // 2, to_ring[1]))
            layout.paint("metal1", Rect(xs[0], ys[0], xs[1], ys[1]))
    return layout
