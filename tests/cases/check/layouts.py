"""Small layouts for the layout checker's tests.

Each case function returns a Sheet, whose write() gives a GDS file, and the
matched groups that the case declares. Sizes are in nanometres. The devices
are toy nfets: islands of diffusion crossed by poly fingers, each source and
drain tied through licon to a labelled li patch. Each finger runs between a
poly bar below the island and one above it, and each bar reaches a metal 1
patch through licon, li and mcon. A metal 1 strip joins the two patches and
carries the gate's label, as the generators' gate buses do. Each ring
carries mcon and metal 1 over its contacts, with its label on metal 1. The resistors are
toy res_xhigh_po units in one row, with the layers that Magic writes and
metal 1 labels on their ends. The MiM and PNP cases are toy arrays of
units, one character of a pattern for each unit, with a label on each
unit's terminals. The lone cases hold transistors that match nothing, one
finger to an island. Nothing here needs to pass DRC; each case is just past
one rule of the checker and clean in every other.
"""

import klayout.db as db

# GDS layers, as the kit numbers them
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "psdm": (94, 20), "nsdm": (93, 44), "unknown": (81, 4),
    "poly_resistor": (66, 13), "urpm": (79, 20), "rpm": (86, 20), "npc": (95, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44),
    "met4": (71, 20), "met4_label": (71, 5), "capm": (89, 44), "pnp_marker": (82, 44), "lvtn": (125, 44),
}

# Toy transistor geometry
WIDTH = 1000
LENGTH = 150
SD = 500
END = 500
CONTACT = 170
ISLAND_GAP = 1000

# Ring geometry, as the generator draws it
RING_WIDTH = 410
CONTACT_PITCH = 340

PAIR = {"pair": [{"gate": "GA"}, {"gate": "GB"}]}

# Toy resistor geometry, a 0.69 um unit with heads 2.08 um beyond the body as Magic draws them
UNIT_WIDTH = 690
UNIT_LENGTH = 4000
HEAD = 2080
UNIT_PITCH = 2000
IMPLANT = 200
SLOT = 190
SLOT_END = 200
METAL = 300

# Spots on a head from the body's edge, for metal 1 bars, li bars and end labels
FAR = 1700
MIDDLE = 1100
NEAR = 500

RESISTORS = {"pair": [{"plus": "R1_A", "minus": "R1_B"}, {"plus": "R2_A", "minus": "R2_B"}]}


class Sheet:
    """A layout with named cells, drawn in nanometres."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        found = self.layout.cell(name)
        return found if found is not None else self.layout.create_cell(name)

    def box(self, cell, layer, x0, y0, x1, y1):
        self.cell(cell).shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(self, cell, net, x, y, layer="li_label"):
        self.cell(cell).shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(net, x, y))

    def place(self, parent, child, x, y):
        self.cell(parent).insert(db.CellInstArray(self.cell(child).cell_index(), db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact(sheet, cell, net, x, y):
    """A licon at (x, y) under an li patch labelled net."""
    half = CONTACT // 2
    sheet.box(cell, "licon", x - half, y - half, x + half, y + half)
    sheet.box(cell, "li", x - half, y - half - 80, x + half, y + half + 80)
    if net:
        sheet.label(cell, net, x, y)


def strap(sheet, cell, x, y):
    """An mcon at (x, y) under a metal 1 patch, over an li patch of contact()."""
    half = CONTACT // 2
    sheet.box(cell, "mcon", x - half, y - half, x + half, y + half)
    sheet.box(cell, "met1", x - half, y - half - 80, x + half, y + half + 80)


def island(sheet, cell, x, gates, sides, bare_bar=None, split=None, li_label=None):
    """One island at x: gates lists the gate net of each finger, sides the diffusion nets between.

    bare_bar = (finger, side) leaves the mcon of that finger's bar below or
    above out, so that the bar reaches its metal 1 only through the finger.
    split cuts the metal 1 strip of that finger in two, and li_label puts
    that finger's gate label on an li patch of its upper bar in place of its
    metal 1.
    """
    assert len(sides) == len(gates) + 1
    right = x + 2 * END + len(gates) * LENGTH + (len(gates) - 1) * SD
    sheet.box(cell, "diff", x, 0, right, WIDTH)
    for index, net in enumerate(sides):
        left = x if index == 0 else x + END + index * LENGTH + (index - 1) * SD
        span = END if index in (0, len(gates)) else SD
        contact(sheet, cell, net, left + span // 2, WIDTH // 2)
    for index, net in enumerate(gates):
        left = x + END + index * (LENGTH + SD)
        centre = left + LENGTH // 2
        sheet.box(cell, "poly", left, -300, left + LENGTH, WIDTH + 300)

        # Contact a bar at each end, and join the two on metal 1
        for side, (low, high) in (("below", (-600, -300)), ("above", (WIDTH + 300, WIDTH + 600))):
            sheet.box(cell, "poly", left - 60, low, left + LENGTH + 60, high)
            contact(sheet, cell, None, centre, (low + high) // 2)
            if bare_bar != (index, side):
                strap(sheet, cell, centre, (low + high) // 2)
        if index == split:
            sheet.box(cell, "met1", centre - CONTACT // 2, -535, centre + CONTACT // 2, WIDTH // 2 - 100)
            sheet.box(cell, "met1", centre - CONTACT // 2, WIDTH // 2 + 100, centre + CONTACT // 2, WIDTH + 535)
        else:
            sheet.box(cell, "met1", centre - CONTACT // 2, -535, centre + CONTACT // 2, WIDTH + 535)
        sheet.label(cell, net, centre, WIDTH + 450, "li_label" if index == li_label else "met1_label")
    return right


def ring(sheet, cell, x0, y0, x1, y1, net="VSS", gap=None, bare=None, unstrapped=None, metal_label=True):
    """A p-tap ring around the box, contacted on its centre line, under a metal 1 strap.

    gap = (side, start, end) leaves that stretch of a side out; bare = (side,
    start, end) leaves its licon contacts out, and unstrapped its mcon. Sides
    are bottom, top, left and right, and start and end run along the side
    from its lower or left end. metal_label puts the net's label on metal 1,
    or on li when false.
    """
    w = RING_WIDTH
    sides = {
        "bottom": (x0 - w, y0 - w, x1 + w, y0),
        "top": (x0 - w, y1, x1 + w, y1 + w),
        "left": (x0 - w, y0, x0, y1),
        "right": (x1, y0, x1 + w, y1),
    }
    for name, (a, b, c, d) in sides.items():
        pieces = [(a, b, c, d)]
        if gap and gap[0] == name:
            horizontal = name in ("bottom", "top")
            low, high = (a, c) if horizontal else (b, d)
            cut0, cut1 = low + gap[1], low + gap[2]
            pieces = [(a, b, cut0, d), (cut1, b, c, d)] if horizontal else [(a, b, c, cut0), (a, cut1, c, d)]
            pieces = [p for p in pieces if p[2] > p[0] and p[3] > p[1]]
        for piece in pieces:
            sheet.box(cell, "tap", *piece)
            sheet.box(cell, "psdm", *piece)
            sheet.box(cell, "li", *piece)
            sheet.box(cell, "met1", *piece)

        # Contact the side along its centre line, but in a gap or a bare stretch
        horizontal = name in ("bottom", "top")
        low, high = (a, c) if horizontal else (b, d)
        along = low + CONTACT_PITCH // 2
        while along + CONTACT // 2 <= high:
            offset = along - low
            middle = (b + d) // 2 if horizontal else (a + c) // 2
            point = (along, middle) if horizontal else (middle, along)
            half = CONTACT // 2
            for layer, cuts in (("licon", (gap, bare)), ("mcon", (gap, unstrapped))):
                skipped = [cut for cut in cuts if cut and cut[0] == name
                           and cut[1] - CONTACT // 2 < offset < cut[2] + CONTACT // 2]
                if not skipped:
                    sheet.box(cell, layer, point[0] - half, point[1] - half, point[0] + half, point[1] + half)
            along += CONTACT_PITCH
    if net:
        a, b, c, d = sides["bottom"]
        sheet.label(cell, net, (a + c) // 2, (b + d) // 2, "met1_label" if metal_label else "li_label")


def abba(sheet, cell, shift=0, last_a=None, sources=("SA", "SB"), first=None):
    """A common-source pair in ABBA islands; return its right edge.

    shift moves the whole array right, last_a gives the last A island's
    (x offset, gates, sides) in place of the clean one, sources names
    the source nets of A and B, and first holds options of island() for
    the first island.
    """
    source_a, source_b = sources
    a = (["VSS", "GA", "GA", "VSS"], [source_a, source_a, "DA", source_a, source_a])
    b = (["VSS", "GB", "GB", "VSS"], [source_b, source_b, "DB", source_b, source_b])
    width = 2 * END + 4 * LENGTH + 3 * SD
    x = shift
    right = x
    for index, (gates, sides) in enumerate([a, b, b, a]):
        offset = 0
        if index == 3 and last_a:
            offset, gates, sides = last_a
        right = island(sheet, cell, x + offset, gates, sides, **((first or {}) if index == 0 else {}))
        x += width + ISLAND_GAP
    return right


def pair_cell(sheet, cell="pair", shift=0, last_a=None, first=None, **ring_options):
    """The ABBA pair in its own ring, first holding options of island() for its first island."""
    right = abba(sheet, cell, shift, last_a, first=first)
    ring(sheet, cell, -1500, -1500, right + 1500, WIDTH + 2000, **ring_options)
    return sheet


def clean_pair():
    return pair_cell(Sheet()), "pair", {"pair": PAIR}


def centroid_step():
    # Move the last A island 10 nm right, so A's centroid moves one 5 nm step
    gates, sides = ["VSS", "GA", "GA", "VSS"], ["SA", "SA", "DA", "SA", "SA"]
    return pair_cell(Sheet(), last_a=(10, gates, sides)), "pair", {"pair": PAIR}


def centroid_off_grid():
    # Move the whole pair 1 nm right, so the common centroid leaves the grid
    return pair_cell(Sheet(), shift=1), "pair", {"pair": PAIR}


def missing_dummy():
    # End the last A island in a finger of A, with no dummy after it
    return (pair_cell(Sheet(), last_a=(0, ["VSS", "GA", "GA"], ["SA", "SA", "DA", "SA"])),
            "pair", {"pair": PAIR})


def dummy_tied():
    # Tie the last A island's end dummy to A's gate
    return (pair_cell(Sheet(), last_a=(0, ["VSS", "GA", "GA", "GA"], ["SA", "SA", "DA", "SA", "SA"])),
            "pair", {"pair": PAIR})


def grounded_pair(well=False):
    """The pair with both sources on VSS, so the end dummies' gates sit on a member's terminal.

    well puts the islands in an n-well biased by an n-tap on VDD, where a
    dummy gate on VSS would conduct.
    """
    sheet = Sheet()
    right = abba(sheet, "pair", sources=("VSS", "VSS"))
    if well:
        sheet.box("pair", "nwell", -1200, -1200, right + 1200, WIDTH + 1700)
        sheet.box("pair", "tap", -1000, -1000, right + 1000, -700)
        sheet.box("pair", "nsdm", -1000, -1000, right + 1000, -700)
        contact(sheet, "pair", "VDD", 0, -850)
    ring(sheet, "pair", -1500, -1500, right + 1500, WIDTH + 2000)
    return sheet, "pair", {"pair": PAIR}


def outer_gap():
    return pair_cell(Sheet(), gap=("left", 1000, 1005)), "pair", {"pair": PAIR}


def ring_not_vss(net):
    return pair_cell(Sheet(), net=net), "pair", {"pair": PAIR}


def ring_tied_through_li():
    """The pair's ring with no label of its own, tied to a VSS pad through 100 um of li 170 nm wide.

    The strip has about 590 squares, several kilohms of li.
    """
    sheet = pair_cell(Sheet(), net=None)
    start = 16900 + RING_WIDTH
    middle = WIDTH // 2
    sheet.box("pair", "li", start - 100, middle - CONTACT // 2, start + 100000, middle + CONTACT // 2)
    end_label(sheet, "pair", "VSS", start + 100000, middle)
    return sheet, "pair", {"pair": PAIR}


def ring_labelled_on_li():
    # Put the ring's VSS label on li, so its metal 1 carries no label
    return pair_cell(Sheet(), metal_label=False), "pair", {"pair": PAIR}


def unstrapped_stretch(length):
    # Leave the mcon out of a stretch of the bottom side, keeping its licon
    return pair_cell(Sheet(), unstrapped=("bottom", 4000, 4000 + length)), "pair", {"pair": PAIR}


def bare_gate_bar():
    # Leave the mcon out of the bar above A's first finger in the first island
    return pair_cell(Sheet(), first={"bare_bar": (1, "above")}), "pair", {"pair": PAIR}


def split_gate_strip():
    # Cut the metal 1 strip of A's first finger, so its bars reach two metal nets
    return pair_cell(Sheet(), first={"split": 1}), "pair", {"pair": PAIR}


def gate_labelled_on_li():
    # Move the label of A's first finger from metal 1 to li
    return pair_cell(Sheet(), first={"li_label": 1}), "pair", {"pair": PAIR}


def bare_stretch(length):
    # Leave the contacts out of a stretch of the bottom side
    return pair_cell(Sheet(), bare=("bottom", 4000, 4000 + length)), "pair", {"pair": PAIR}


def nested(inner=None, outer=None, stray=None):
    """Two pair instances, each in its own ring, inside the block's ring.

    inner and outer are ring options of the pair's and the block's ring, and
    stray puts a diffusion island in the pair cell or the block, outside its
    ring.
    """
    sheet = pair_cell(Sheet(), **(inner or {}))
    if stray == "pair":
        sheet.box("pair", "diff", 17500, 0, 18500, 1000)
    sheet.place("block", "pair", 0, 0)
    sheet.place("block", "pair", 0, 8000)
    if stray == "block":
        sheet.box("block", "diff", 30000, 0, 31000, 1000)
    ring(sheet, "block", -3000, -3000, 20000, 14000, **(outer or {}))
    return sheet, "block", {"pair": PAIR}


def two_rings(outer_gap_first):
    """An outer ring and a closed inner ring of the same cell, drawn in either order."""
    sheet = Sheet()
    abba(sheet, "pair")
    rings = [lambda: ring(sheet, "pair", -3000, -3000, 18400, 4000, gap=("top", 3000, 3500)),
             lambda: ring(sheet, "pair", -1500, -1500, 16900, 3000)]
    for draw in (rings if outer_gap_first else rings[::-1]):
        draw()
    return sheet, "pair", {"pair": PAIR}


def stray_tap(tap_first):
    """A closed ring with a lone p-tap inside, drawn in either order."""
    sheet = Sheet()
    if tap_first:
        sheet.box("pair", "tap", 0, 2000, 1000, 2500)
        sheet.box("pair", "psdm", 0, 2000, 1000, 2500)
    pair_cell(sheet)
    if not tap_first:
        sheet.box("pair", "tap", 0, 2000, 1000, 2500)
        sheet.box("pair", "psdm", 0, 2000, 1000, 2500)
    return sheet, "pair", {"pair": PAIR}


def second_device_on_sources():
    # Give the last A island's fingers their own gate GX, so SA and DA join two devices
    gates, sides = ["VSS", "GX", "GX", "VSS"], ["SA", "SA", "DA", "SA", "SA"]
    return pair_cell(Sheet(), last_a=(0, gates, sides)), "pair", {"pair": PAIR}


def two_labels_on_drain():
    # Label A's first drain patch a second time, as DX
    sheet = pair_cell(Sheet())
    sheet.label("pair", "DX", END + 2 * LENGTH + SD + SD // 2, WIDTH // 2)
    return sheet, "pair", {"pair": PAIR}


def split_ring():
    # Join the ring's left and right sides with a p-tap bar, which gives it two holes
    sheet = pair_cell(Sheet())
    sheet.box("pair", "tap", -1500, 2200, 16900, 2400)
    sheet.box("pair", "psdm", -1500, 2200, 16900, 2400)
    return sheet, "pair", {"pair": PAIR}


def one_sided_gate():
    # Add an island whose poly covers its right end, so its gate has one side
    sheet = pair_cell(Sheet())
    sheet.box("pair", "diff", 0, 2200, 1000, 2700)
    sheet.box("pair", "poly", 600, 2000, 1100, 2900)
    return sheet, "pair", {"pair": PAIR}


def unknown_layer():
    sheet = pair_cell(Sheet())
    sheet.box("pair", "unknown", 0, 0, 100, 100)
    return sheet, "pair", {"pair": PAIR}


# Lone devices: one finger of gate GS from S to D, and in a second island one of gate GS from S to DX
LONE = (["GS"], ["S", "D"])
SECOND = (["GS"], ["S", "DX"])

# A lone device with a dummy gate on VSS at each end, drain and source of each dummy on one net
LONE_WITH_DUMMIES = (["VSS", "GS", "VSS"], ["S", "S", "D", "D"])


def lone_devices(islands=(LONE,), lvtn=False, sheet=None):
    """Islands side by side in the cell lone inside a p-tap ring, with no group.

    islands gives each island's gates and sides as island() takes them, lvtn
    covers the islands with the low-threshold marker, and sheet draws the
    cell on a sheet that holds others.
    """
    sheet = sheet or Sheet()
    x = 0
    right = 0
    for gates, sides in islands:
        right = island(sheet, "lone", x, gates, sides)
        x = right + ISLAND_GAP
    if lvtn:
        sheet.box("lone", "lvtn", -500, -800, right + 500, WIDTH + 800)
    ring(sheet, "lone", -1500, -1500, right + 1500, WIDTH + 2000)
    return sheet, "lone", {}


# Resistor cases

def resistor_unit(sheet, cell, x, heads=("bottom", "top")):
    """One vertical res_xhigh_po unit at x, its body from y = 0 to UNIT_LENGTH.

    heads names the heads to draw. Each head gets a licon slot under an li
    patch, and the implants and urpm enclose the whole unit.
    """
    right = x + UNIT_WIDTH
    bottom = -HEAD if "bottom" in heads else 0
    top = UNIT_LENGTH + HEAD if "top" in heads else UNIT_LENGTH
    sheet.box(cell, "poly", x, bottom, right, top)
    sheet.box(cell, "poly_resistor", x, 0, right, UNIT_LENGTH)
    for layer in ("urpm", "psdm", "npc"):
        sheet.box(cell, layer, x - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)

    # Contact each head with a licon slot and cover it with li
    centre = x + UNIT_WIDTH // 2
    spans = {"bottom": (-HEAD, 0), "top": (UNIT_LENGTH, UNIT_LENGTH + HEAD)}
    for head in heads:
        low, high = spans[head]
        sheet.box(cell, "licon", centre - SLOT // 2, low + SLOT_END, centre + SLOT // 2, high - SLOT_END)
        sheet.box(cell, "li", x, low, right, high)


def head_y(head, spot):
    """The y of a spot on the bottom or top head, spot nm from the body."""
    return -spot if head == "bottom" else UNIT_LENGTH + spot


def end_label(sheet, cell, net, x, y):
    """An mcon at (x, y) under a metal 1 patch labelled net."""
    half = CONTACT // 2
    sheet.box(cell, "mcon", x - half, y - half, x + half, y + half)
    sheet.box(cell, "met1", x - METAL // 2, y - METAL // 2, x + METAL // 2, y + METAL // 2)
    sheet.label(cell, net, x, y, "met1_label")


def metal_bar(sheet, cell, xs, y, net=None):
    """A metal 1 bar at y over mcons at each x, labelled net at the first x."""
    half = CONTACT // 2
    for x in xs:
        sheet.box(cell, "mcon", x - half, y - half, x + half, y + half)
    sheet.box(cell, "met1", min(xs) - METAL // 2, y - METAL // 2, max(xs) + METAL // 2, y + METAL // 2)
    if net:
        sheet.label(cell, net, xs[0], y, "met1_label")


def li_bar(sheet, cell, x0, x1, y):
    """An li bar at y from x0 to x1, joining adjacent heads."""
    sheet.box(cell, "li", x0, y - METAL // 2, x1, y + METAL // 2)


def resistor_row(sheet, cell, order, connection, shift=0, step=0, tied=False, one_head=False, middle=None):
    """Two resistors A and B in one row of units inside a p-tap ring; return the sheet.

    order gives each slot from left to right: A or B for a unit of that
    resistor, D or X for a dummy with both heads strapped to the ring, and a
    dot for an empty slot. connection is parallel (each unit from one end to
    the other) or series (the two units of a resistor joined at their tops).
    shift moves every unit right and step the last A unit alone. tied joins
    the last dummy's top head to A's top end, one_head leaves the last
    dummy's top head out, and middle labels A's inner net in a series row.
    """
    slots = {"A": [], "B": [], "D": []}
    for index, kind in enumerate(order):
        if kind != ".":
            slots["D" if kind == "X" else kind].append(index * UNIT_PITCH + shift)
    slots["A"][-1] += step
    last_dummy = max(slots["D"])

    # Draw the units, and strap each dummy's heads to the ring
    ring_bottom = -HEAD - 1500
    ring_top = UNIT_LENGTH + HEAD + 1500
    for x in slots["A"] + slots["B"]:
        resistor_unit(sheet, cell, x)
    for x in slots["D"]:
        heads = ("bottom",) if one_head and x == last_dummy else ("bottom", "top")
        resistor_unit(sheet, cell, x, heads)
        sheet.box(cell, "li", x, ring_bottom - 200, x + UNIT_WIDTH, -HEAD + 100)
        if "top" in heads and not (tied and x == last_dummy):
            sheet.box(cell, "li", x, UNIT_LENGTH + HEAD - 100, x + UNIT_WIDTH, ring_top + 200)

    # Connect A in metal 1, which crosses B's heads where they have no mcon
    centres = {kind: [x + UNIT_WIDTH // 2 for x in xs] for kind, xs in slots.items()}
    a, b = centres["A"], centres["B"]
    top_bar = a + [last_dummy + UNIT_WIDTH // 2] if tied else a
    if connection == "parallel":
        metal_bar(sheet, cell, a, head_y("bottom", FAR), "R1_A")
        metal_bar(sheet, cell, top_bar, head_y("top", FAR), "R1_B")
    else:
        end_label(sheet, cell, "R1_A", a[0], head_y("bottom", NEAR))
        end_label(sheet, cell, "R1_B", a[-1], head_y("bottom", NEAR))
        metal_bar(sheet, cell, top_bar, head_y("top", FAR), middle)

    # Connect B's adjacent units in li
    li_bar(sheet, cell, min(slots["B"]), max(slots["B"]) + UNIT_WIDTH, head_y("top", MIDDLE))
    if connection == "parallel":
        li_bar(sheet, cell, min(slots["B"]), max(slots["B"]) + UNIT_WIDTH, head_y("bottom", MIDDLE))
        end_label(sheet, cell, "R2_A", b[0], head_y("bottom", NEAR))
        end_label(sheet, cell, "R2_B", b[0], head_y("top", NEAR))
    else:
        end_label(sheet, cell, "R2_A", b[0], head_y("bottom", NEAR))
        end_label(sheet, cell, "R2_B", b[-1], head_y("bottom", NEAR))

    ring(sheet, cell, -1500, ring_bottom, (len(order) - 1) * UNIT_PITCH + UNIT_WIDTH + 1500, ring_top)
    return sheet


def resistor_pair(connection="parallel", order="DABBAD", rotate=False, **options):
    """The resistor pair in the cell resistors, turned by 90 degrees when rotate is set."""
    sheet = resistor_row(Sheet(), "resistors", order, connection, **options)
    if rotate:
        sheet.layout.transform(db.Trans(db.Trans.R90))
    return sheet, "resistors", {"resistors": RESISTORS}


def bent_resistor():
    """One body with a head below and a head on its left, alone in its ring."""
    sheet = Sheet()
    resistor_unit(sheet, "bent", 0, heads=("bottom",))
    sheet.box("bent", "poly", -1000, 1000, 0, 2000)
    ring(sheet, "bent", -3000, -4000, 2000, 6000)
    return sheet, "bent", {}


# MiM cases: square top plates at one pitch, each over its own metal 3 plate

PLATE = 4000
PLATE_PITCH = 6000
BOTTOM_MARGIN = 500
VIA3 = 400
TOP_PATCH = 1000

CAPACITORS = {"pair": [{"top": "C1_TOP"}, {"top": "C2_TOP"}]}

# Two capacitors A and B in common centroid inside a full ring of dummies D, bottom row first.
# The half turn about the centre takes each unit of A onto a unit of B.
MIM_PATTERN = ["DDDDDD", "DABBAD", "DBAABD", "DABBAD", "DBAABD", "DDDDDD"]


def mim_unit(sheet, cell, x, y, top, bottom):
    """One MiM unit whose top plate has its lower left corner at (x, y).

    The capm sits on its own metal 3 plate, labelled bottom on its left
    margin, and a via3 joins it to a metal 4 patch labelled top.
    """
    sheet.box(cell, "met3", x - BOTTOM_MARGIN, y - BOTTOM_MARGIN, x + PLATE + BOTTOM_MARGIN, y + PLATE + BOTTOM_MARGIN)
    sheet.label(cell, bottom, x - BOTTOM_MARGIN // 2, y + PLATE // 2, "met3_label")
    sheet.box(cell, "capm", x, y, x + PLATE, y + PLATE)
    centre_x = x + PLATE // 2
    centre_y = y + PLATE // 2
    sheet.box(cell, "via3", centre_x - VIA3 // 2, centre_y - VIA3 // 2, centre_x + VIA3 // 2, centre_y + VIA3 // 2)
    sheet.box(cell, "met4", centre_x - TOP_PATCH // 2, centre_y - TOP_PATCH // 2,
              centre_x + TOP_PATCH // 2, centre_y + TOP_PATCH // 2)
    sheet.label(cell, top, centre_x, centre_y, "met4_label")


def mim_array(pattern=None, moves=None, shift=0, bottom="CB"):
    """A MiM array in the cell mim inside a p-tap ring.

    pattern gives each row of units from the bottom up: A and B for units
    of C1 and C2, X for a unit of C3, which is in no group, D for a dummy
    with both plates on VSS, T for a dummy with both plates on C1_TOP and a
    dot for an empty place. moves shifts single units by {(column, row):
    (dx, dy)}, shift moves every unit right and up, and bottom names the
    members' bottom plates.
    """
    pattern = pattern or MIM_PATTERN
    nets = {"A": ("C1_TOP", bottom), "B": ("C2_TOP", bottom), "X": ("C3_TOP", bottom),
            "D": ("VSS", "VSS"), "T": ("C1_TOP", "C1_TOP")}
    sheet = Sheet()
    for row, line in enumerate(pattern):
        for column, kind in enumerate(line):
            if kind == ".":
                continue
            dx, dy = (moves or {}).get((column, row), (0, 0))
            x = column * PLATE_PITCH + shift + dx
            y = row * PLATE_PITCH + shift + dy
            mim_unit(sheet, "mim", x, y, *nets[kind])
    extent = (len(pattern) - 1) * PLATE_PITCH + PLATE
    ring(sheet, "mim", -1500, -1500, extent + 1500, extent + 1500)
    return sheet, "mim", {"mim": CAPACITORS}


# PNP cases: 3.4 um emitters, each in its own n-well under its own marker

EMITTER = 3400
EMITTER_PITCH = 8000
WELL_MARGIN = 1500
IMPLANT_MARGIN = 125

BIPOLARS = {"ratio": [{"emitter": "E1"}, {"emitter": "E8"}]}

# One unit of E1 inside eight joined units of E8, inside a full ring of dummies D, bottom row first
PNP_PATTERN = ["DDDDD", "D888D", "D818D", "D888D", "DDDDD"]


def pnp_unit(sheet, cell, x, y, emitter, base, implant=True, tap=True):
    """One PNP unit whose emitter has its lower left corner at (x, y).

    The emitter is p+ diffusion in an n-well under the PNP marker, with an
    n-tap strip below it in the same well. Each is contacted by a licon
    under an li patch labelled with its net. implant leaves the emitter's
    p+ implant out when false, and tap the n-tap.
    """
    well = (x - WELL_MARGIN, y - WELL_MARGIN, x + EMITTER + WELL_MARGIN, y + EMITTER + WELL_MARGIN)
    sheet.box(cell, "nwell", *well)
    sheet.box(cell, "pnp_marker", *well)
    sheet.box(cell, "diff", x, y, x + EMITTER, y + EMITTER)
    if implant:
        sheet.box(cell, "psdm", x - IMPLANT_MARGIN, y - IMPLANT_MARGIN,
                  x + EMITTER + IMPLANT_MARGIN, y + EMITTER + IMPLANT_MARGIN)
    contact(sheet, cell, emitter, x + EMITTER // 2, y + EMITTER // 2)
    if tap:
        sheet.box(cell, "tap", x, y - 1100, x + EMITTER, y - 700)
        sheet.box(cell, "nsdm", x - IMPLANT_MARGIN, y - 1100 - IMPLANT_MARGIN,
                  x + EMITTER + IMPLANT_MARGIN, y - 700 + IMPLANT_MARGIN)
        contact(sheet, cell, base, x + EMITTER // 2, y - 900)


def pnp_array(pattern=None, moves=None, shift=0, base="B", broken=None):
    """A PNP array in the cell pnp inside a p-tap ring, whose net VSS is the collector.

    pattern gives each row of units from the bottom up: 1 and 8 for units
    of E1 and E8, X for a unit of E9, which is in no group, D for a dummy
    with emitter and base on VSS, T for a dummy with emitter and base on
    E1, W for a dummy with emitter and base on the members' base and a dot
    for an empty place. moves shifts single units by {(column, row): (dx,
    dy)}, shift moves every unit right and up, and base names the members'
    base. broken = (column, row, what) draws that unit without its
    emitter's p+ implant or without its n-tap.
    """
    pattern = pattern or PNP_PATTERN
    nets = {"1": ("E1", base), "8": ("E8", base), "X": ("E9", base), "D": ("VSS", "VSS"),
            "T": ("E1", "E1"), "W": (base, base)}
    sheet = Sheet()
    for row, line in enumerate(pattern):
        for column, kind in enumerate(line):
            if kind == ".":
                continue
            dx, dy = (moves or {}).get((column, row), (0, 0))
            x = column * EMITTER_PITCH + shift + dx
            y = row * EMITTER_PITCH + shift + dy
            options = {}
            if broken and broken[:2] == (column, row):
                options = {broken[2]: False}
            pnp_unit(sheet, "pnp", x, y, *nets[kind], **options)
    extent = (len(pattern) - 1) * EMITTER_PITCH + EMITTER
    ring(sheet, "pnp", -2500, -2500, extent + 2500, extent + 2500)
    return sheet, "pnp", {"pnp": BIPOLARS}
