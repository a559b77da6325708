"""Rows of nfet or pfet islands for 915 MHz."""

from dataclasses import dataclass, field

from clarm.layout import rules as r
from clarm.layout.magic import Layout, LayoutError, Rect

# Paint each polarity's diffusion and its contact
DIFFUSION = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}

# Paint the gates of a low-threshold row as Magic's lvt devices, dummies too,
# since lvtn.3a keeps any standard gate 360 nm from the LVTN that Magic grows
LOW_THRESHOLD = {"n": "nfetlvt", "p": "pfetlvt"}
THRESHOLDS = ("standard", "low")

# Lay islands along the row
SD_LENGTH = r.POLY_TO_CONTACT + r.CONTACT + r.POLY_TO_CONTACT
END_LENGTH = r.DIFF_ENCLOSE_CONTACT + r.CONTACT + r.POLY_TO_CONTACT
STRIPE_WIDTH = r.VIA1_DRAWN
RISER_WIDTH = r.VIA2_DRAWN
ISLAND_GAP = 2000

# Contact each gate bar, above and below the diffusion, in five rows
BAR_TO_DIFF = r.POLY_TO_DIFF
CONTACT_ROWS = 5
BAR_CONTACT_HEIGHT = CONTACT_ROWS * r.CONTACT + (CONTACT_ROWS - 1) * r.CONTACT_SPACE

# Keep the bar contacts 190 nm from n diffusion and 235 nm from p diffusion,
# whose p+ implant must also clear them
CONTACT_TO_DIFF = {"n": r.POLY_CONTACT_TO_DIFF, "p": r.POLY_CONTACT_TO_PDIFF}


@dataclass(frozen=True)
class Bars:
    """Heights of a polarity's gate bars above and below the diffusion."""

    contact_to_diff: int

    @property
    def zone(self):
        return self.contact_to_diff + BAR_CONTACT_HEIGHT + r.POLY_ENCLOSE_CONTACT_END

    @property
    def strap_near(self):
        return self.contact_to_diff - r.MET1_ENCLOSE_MCON

    @property
    def strap_far(self):
        return self.contact_to_diff + BAR_CONTACT_HEIGHT + r.MET1_ENCLOSE_MCON


# Let a bar grow past its outer fingers down to poly spacing from a dummy
# gate, and towards another group's bar only so far that the two li straps,
# which overhang their contacts by 80 nm, keep li spacing
GROW_TO_DUMMY = SD_LENGTH - r.POLY_SPACE
GROW_TO_GROUP = (SD_LENGTH - r.LI_SPACE) // 2 - r.LI_ENCLOSE_CONTACT_END + r.POLY_ENCLOSE_CONTACT
BAR_MIN_WIDTH = r.CONTACT + 2 * r.POLY_ENCLOSE_CONTACT

# Join the bars at metal 1 columns beyond the island ends, each with a
# two-column via 1 and a two-column metal 2 riser to the gate bus
GATE_VIA1_WIDTH = 2 * r.VIA1_DRAWN + 60
GATE_RISER_WIDTH = 2 * r.VIA2_DRAWN + 120
CONNECTOR_WIDTH = GATE_VIA1_WIDTH + 2 * r.VIA1_END_EXTRA
CONNECTOR_OFFSET = 500
RISER_MARGIN = 300

# Stack the metal 3 buses beyond the bar zones
BUS_GAP = 500
BUS_SPACE = 400
BUS_HEIGHT = 400
GATE_BUS_HEIGHT = 760
SOURCE_BUS_HEIGHT = 1200

# Keep metal 3's surround of a via 2 area that fills a bus
VIA2_INSET = 25

# Leave room for dummy heads and the ring beyond the buses
HEAD_GAP = 300
RING_GAP = 300


@dataclass
class Island:
    """One diffusion island: its diffusion nets, gate nets and devices in order.

    gate_sides names, for each gate group, the side of the row where that
    group's riser meets its bus, and gate_ends the island ends where the
    group's connectors stand: both ends for a lone group, else each group's
    own end. dummy_sides names where the left and the right dummy gate run
    to the ring.
    """

    nets: list
    gates: list
    devices: list
    gate_sides: list = None
    gate_ends: list = None
    dummy_sides: tuple = ("outer", "outer")

    def __post_init__(self):
        if len(self.nets) != len(self.gates) + 1 or len(self.devices) != len(self.gates):
            raise LayoutError("island needs one more diffusion net than gates")
        if not self.gates:
            raise LayoutError("island has no fingers")
        if self.gate_sides is None:
            self.gate_sides = ["outer"] * len(self.groups())
        if len(self.gate_sides) != len(self.groups()):
            raise LayoutError("island needs one gate side for each gate group")
        if self.gate_ends is None:
            lone = len(self.groups()) == 1
            self.gate_ends = [["left", "right"]] if lone else [["left"], ["right"]]
        if len(self.gate_ends) != len(self.groups()):
            raise LayoutError("island needs connector ends for each gate group")

    def groups(self):
        """Split the fingers into runs of one gate net, at most two."""
        runs = []
        for index, gate in enumerate(self.gates):
            if runs and runs[-1][0] == gate:
                runs[-1][1].append(index)
            else:
                runs.append((gate, [index]))
        if len(runs) > 2:
            raise LayoutError(f"island has {len(runs)} gate groups, at most two fit")
        return runs


@dataclass
class Bus:
    """One bus slot: its net and height."""

    net: str
    height: int = BUS_HEIGHT


@dataclass
class Row:
    """A drawn row: its shapes and buses, where its buses end, where the ring's
    inner edge goes below (outer_y) and above (inner_y), and the top of its
    upper buses (inner_edge)."""

    layout: Layout
    buses: list = field(default_factory=list)
    x0: int = 0
    x1: int = 0
    outer_y: int = 0
    inner_y: int = 0
    inner_edge: int = 0


def gate_x(index, length):
    """Left edge of gate index (0 is the left dummy) inside an island."""
    return END_LENGTH + index * (length + SD_LENGTH)


def island_width(fingers, length):
    return 2 * END_LENGTH + (fingers + 2) * length + (fingers + 1) * SD_LENGTH


def stripe_x(index, length):
    """Left edge of contact stripe index (0 is the left end) inside an island."""
    if index == 0:
        return r.DIFF_ENCLOSE_CONTACT
    return gate_x(index - 1, length) + length + r.POLY_TO_CONTACT


def stack(slots, start, upwards):
    """Place bus slots outwards from start; return [(net, y0, y1)] in slot order."""
    placed = []
    edge = start
    for slot in slots:
        if upwards:
            placed.append((slot.net, edge, edge + slot.height))
            edge += slot.height + BUS_SPACE
        else:
            placed.append((slot.net, edge - slot.height, edge))
            edge -= slot.height + BUS_SPACE
    return placed


def bar_span(island_left, indices, fingers, length):
    """Left and right edge of one gate group's bars."""
    left = island_left + gate_x(indices[0] + 1, length)
    right = island_left + gate_x(indices[-1] + 1, length) + length
    missing = BAR_MIN_WIDTH - (right - left)
    if missing <= 0:
        return left, right

    # Grow evenly between two dummies, else towards the dummy first
    room_left = GROW_TO_DUMMY if indices[0] == 0 else GROW_TO_GROUP
    room_right = GROW_TO_DUMMY if indices[-1] == fingers - 1 else GROW_TO_GROUP
    if room_left == room_right:
        grow_left = missing // 2 // r.GRID * r.GRID
    elif room_left > room_right:
        grow_left = min(room_left, missing)
    else:
        grow_left = missing - min(room_right, missing)
    grow_right = missing - grow_left
    if grow_left > room_left or grow_right > room_right:
        raise LayoutError(f"a gate bar of {right - left} nm cannot grow to {BAR_MIN_WIDTH} nm")
    return left - grow_left, right + grow_right


def draw_row(name, islands, inner, outer, width, length, polarity="n", threshold="standard"):
    """Draw islands side by side with their risers; buses are left to the cell.

    inner and outer list the Bus slots above and below the row, nearest first.
    polarity n draws nfet islands and p draws pfet islands, whose well the
    cell adds around the row. threshold low draws every gate of the row,
    dummies included, as an nfet_01v8_lvt or pfet_01v8_lvt.
    """
    if polarity not in DIFFUSION:
        raise LayoutError(f"polarity {polarity!r} is neither n nor p")
    if threshold not in THRESHOLDS:
        raise LayoutError(f"threshold {threshold!r} is neither standard nor low")
    if width < r.NFET_MIN_WIDTH:
        raise LayoutError(f"finger width {width} nm is below {r.NFET_MIN_WIDTH} nm")
    if length < r.NFET_MIN_LENGTH:
        raise LayoutError(f"gate length {length} nm is below {r.NFET_MIN_LENGTH} nm")

    # Place the bus slots on both sides
    bars = Bars(CONTACT_TO_DIFF[polarity])
    buses = [(net, "inner", y0, y1) for net, y0, y1 in stack(inner, width + bars.zone + BUS_GAP, True)]
    buses += [(net, "outer", y0, y1) for net, y0, y1 in stack(outer, -bars.zone - BUS_GAP, False)]
    spans = {}
    for net, side, y0, y1 in buses:
        if (net, side) in spans:
            raise LayoutError(f"net {net} has two buses on the {side} side")
        spans[(net, side)] = (y0, y1)
    inner_top = max([y1 for _n, side, _y0, y1 in buses if side == "inner"], default=width + bars.zone)
    outer_bottom = min([y0 for _n, side, y0, _y1 in buses if side == "outer"], default=-bars.zone)

    # Place the dummy heads beyond the buses and the ring beyond them
    heads = {"outer": outer_bottom - HEAD_GAP - r.POLY_ENCLOSE_CONTACT_END - r.CONTACT,
             "inner": inner_top + HEAD_GAP + r.POLY_ENCLOSE_CONTACT_END}
    ring = {"outer": heads["outer"] - r.POLY_ENCLOSE_CONTACT_END - RING_GAP,
            "inner": heads["inner"] + r.CONTACT + r.POLY_ENCLOSE_CONTACT_END + RING_GAP}

    layout = Layout(name)
    x = 0
    for island in islands:
        draw_island(layout, island, x, spans, width, length, heads, ring, polarity)
        if threshold == "low":
            mark_low_threshold(layout, x, len(island.gates), width, length, polarity)
        x += island_width(len(island.gates), length) + ISLAND_GAP
    reach = CONNECTOR_OFFSET + GATE_RISER_WIDTH // 2 + RISER_MARGIN
    return Row(layout, buses=buses, x0=-reach, x1=x - ISLAND_GAP + reach,
               outer_y=ring["outer"], inner_y=ring["inner"], inner_edge=inner_top)


def centre_rows(rows):
    """Move each narrower row along x so that all rows share one middle."""
    widest = max(rows, key=lambda row: row.x1 - row.x0)
    middle = (widest.x0 + widest.x1) // 2
    for row in rows:
        offset = (middle - (row.x0 + row.x1) // 2) // (2 * r.GRID) * (2 * r.GRID)
        row.layout = row.layout.shifted_x(offset)
        row.x0 += offset
        row.x1 += offset


def mark_low_threshold(layout, x, fingers, width, length, polarity):
    """Paint the lvt device over every gate of the island at x, both dummies included."""
    for index in range(fingers + 2):
        left = x + gate_x(index, length)
        layout.paint(LOW_THRESHOLD[polarity], Rect(left, 0, left + length, width))


def via2_span(bus):
    """Bottom and top of the via 2 area that fills a bus, inside metal 3's surround."""
    bottom, top = bus
    low, high = bottom + VIA2_INSET, top - VIA2_INSET
    if high - low < r.VIA2_DRAWN:
        raise LayoutError(f"bus of {top - bottom} nm holds no via 2")
    return low, high


def riser(layout, centre, start, bus, upwards, width=RISER_WIDTH):
    """Paint a metal 2 riser from start into a bus, with its via 2."""
    low, high = via2_span(bus)
    half = width // 2
    layout.paint("via2", Rect(centre - half, low, centre + half, high))
    if upwards:
        rect = Rect(centre - half, start, centre + half, high + r.VIA2_END_EXTRA)
    else:
        rect = Rect(centre - half, low - r.VIA2_END_EXTRA, centre + half, start)
    layout.paint("metal2", rect)


def bus_of(spans, net, side=None):
    """The side and span of a net's bus, the given side or its only one."""
    keys = [key for key in spans if key[0] == net and (side is None or key[1] == side)]
    if len(keys) != 1:
        where = f" on the {side} side" if side else ""
        raise LayoutError(f"net {net} needs exactly one bus{where} in the row")
    return keys[0][1], spans[keys[0]]


def draw_island(layout, island, x, spans, width, length, heads, ring, polarity="n"):
    """Paint one island whose left diffusion edge is at x."""
    fingers = len(island.gates)
    right = x + island_width(fingers, length)
    diffusion, diffusion_contact = DIFFUSION[polarity]
    bars = Bars(CONTACT_TO_DIFF[polarity])

    # Paint the diffusion
    layout.paint(diffusion, Rect(x, 0, right, width))

    # Raise each contact stripe on metal 2 to its bus
    nets = [island.nets[0]] + list(island.nets) + [island.nets[-1]]
    contact_y0 = r.DIFF_ENCLOSE_CONTACT
    contact_y1 = width - r.DIFF_ENCLOSE_CONTACT
    for index, net in enumerate(nets):
        left = x + stripe_x(index, length)
        centre = left + r.CONTACT // 2
        contact = Rect(left, contact_y0, left + r.CONTACT, contact_y1)
        layout.paint(diffusion_contact, contact)
        layout.paint("li", Rect(left, contact_y0 - r.LI_ENCLOSE_CONTACT_END,
                                left + r.CONTACT, contact_y1 + r.LI_ENCLOSE_CONTACT_END))
        layout.paint("mcon", contact)
        half = STRIPE_WIDTH // 2
        layout.paint("metal1", Rect(centre - half, 0, centre + half, width))
        layout.paint("via1", Rect(centre - half, r.VIA1_END_EXTRA, centre + half, width - r.VIA1_END_EXTRA))
        side, bus = bus_of(spans, net)
        upwards = side == "inner"
        riser(layout, centre, 0 if upwards else width, bus, upwards)

    # Strap each gate group's bars on metal 1 to its connectors
    groups = island.groups()
    for (gate_net, indices), side, ends in zip(groups, island.gate_sides, island.gate_ends):
        bar_x0, bar_x1 = bar_span(x, indices, fingers, length)
        draw_bars(layout, x, indices, length, width, bar_x0, bar_x1, bars)
        for end in ends:
            centre = x - CONNECTOR_OFFSET if end == "left" else right + CONNECTOR_OFFSET
            draw_connector(layout, centre, bar_x0, bar_x1, width, bars)
            _side, bus = bus_of(spans, gate_net, side)
            upwards = side == "inner"

            # Put a via 1 on both straps and run the riser past the far one
            half = GATE_VIA1_WIDTH // 2
            for low in (width + bars.strap_near + r.MET1_ENCLOSE_MCON, -bars.strap_far + r.MET1_ENCLOSE_MCON):
                layout.paint("via1", Rect(centre - half, low, centre + half, low + BAR_CONTACT_HEIGHT))
            start = -bars.strap_far if upwards else width + bars.strap_far
            riser(layout, centre, start, bus, upwards, GATE_RISER_WIDTH)

    # Run the dummy gates to the ring, where li ties them to VSS
    for index, side in zip((0, fingers + 1), island.dummy_sides):
        left = x + gate_x(index, length)
        draw_dummy(layout, left, length, width, side, heads[side], ring[side])


def draw_bars(layout, x, indices, length, width, bar_x0, bar_x1, bars):
    """Paint one group's fingers and its two contacted bars."""
    contact_x0 = bar_x0 + r.POLY_ENCLOSE_CONTACT
    contact_x1 = bar_x1 - r.POLY_ENCLOSE_CONTACT
    near = bars.contact_to_diff
    top = Rect(contact_x0, width + near, contact_x1, width + near + BAR_CONTACT_HEIGHT)
    bottom = Rect(contact_x0, -near - BAR_CONTACT_HEIGHT, contact_x1, -near)
    bars = [Rect(bar_x0, width + BAR_TO_DIFF, bar_x1, top.y1 + r.POLY_ENCLOSE_CONTACT_END),
            Rect(bar_x0, bottom.y0 - r.POLY_ENCLOSE_CONTACT_END, bar_x1, -BAR_TO_DIFF)]

    # Paint the bars with their contacts, li and mcon
    for bar, contact in zip(bars, (top, bottom)):
        layout.paint("poly", bar)
        layout.paint("pc", contact)
        layout.paint("li", Rect(contact.x0 - r.LI_ENCLOSE_CONTACT_END, contact.y0,
                                contact.x1 + r.LI_ENCLOSE_CONTACT_END, contact.y1))
        layout.paint("mcon", contact)

    # Run the fingers from bar to bar across the diffusion
    for index in indices:
        left = x + gate_x(index + 1, length)
        layout.paint("poly", Rect(left, bottom.y0, left + length, top.y1))


def draw_connector(layout, centre, bar_x0, bar_x1, width, bars):
    """Paint a metal 1 column at centre and the two straps from it over a group's bars."""
    half = CONNECTOR_WIDTH // 2
    strap_end = r.POLY_ENCLOSE_CONTACT - r.MET1_ENCLOSE_MCON_END
    low = min(centre - half, bar_x0 + strap_end)
    high = max(centre + half, bar_x1 - strap_end)
    layout.paint("metal1", Rect(centre - half, -bars.strap_far, centre + half, width + bars.strap_far))
    layout.paint("metal1", Rect(low, width + bars.strap_near, high, width + bars.strap_far))
    layout.paint("metal1", Rect(low, -bars.strap_far, high, -bars.strap_near))


def draw_dummy(layout, left, length, width, side, head, ring_y):
    """Paint a dummy gate from the diffusion to a contacted head near the ring."""
    centre = left + length // 2
    contact = Rect(centre - r.CONTACT // 2, head, centre + r.CONTACT // 2, head + r.CONTACT)
    pad = Rect(contact.x0 - r.POLY_ENCLOSE_CONTACT, contact.y0 - r.POLY_ENCLOSE_CONTACT_END,
               contact.x1 + r.POLY_ENCLOSE_CONTACT, contact.y1 + r.POLY_ENCLOSE_CONTACT_END)
    if side == "outer":
        layout.paint("poly", Rect(left, pad.y1 - 10, left + length, width + r.POLY_ENDCAP))
        layout.paint("li", Rect(contact.x0, ring_y - 200, contact.x1, contact.y1 + r.LI_ENCLOSE_CONTACT_END))
    else:
        layout.paint("poly", Rect(left, -r.POLY_ENDCAP, left + length, pad.y0 + 10))
        layout.paint("li", Rect(contact.x0, contact.y0 - r.LI_ENCLOSE_CONTACT_END, contact.x1, ring_y + 200))
    layout.paint("poly", pad)
    layout.paint("pc", contact)
