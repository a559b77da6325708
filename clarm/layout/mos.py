"""Rows of nfet diffusion islands.

An island is one diffusion strip with a dummy gate at each end. Its fingers
hold one or two gate groups: the first group's gates join a poly bar on the
inner side of the row and leave to the left, the second group's gates join a
bar on the outer side and leave to the right. Source and drain stripes rise
on metal 1 to horizontal metal 2 buses, inner or outer as the row asks. Each
dummy gate runs as a poly line to the outer guard ring and is tied there to
VSS; the diffusion beyond a dummy joins the net of its inner neighbour, so a
dummy has drain and source on one net.

Coordinates are nanometres. The row's diffusion lies from y = 0 to y = width,
the inner side is above and the outer side below.
"""

from dataclasses import dataclass, field

from clarm.layout import rules as r
from clarm.layout.magic import Layout, LayoutError, Rect

# Geometry of one island
SD_LENGTH = r.POLY_TO_CONTACT + r.CONTACT + r.POLY_TO_CONTACT
END_LENGTH = r.DIFF_ENCLOSE_CONTACT + r.CONTACT + r.POLY_TO_CONTACT
STRIPE_WIDTH = r.VIA1_DRAWN
BAR_GAP = r.POLY_ENDCAP + r.POLY_SPACE + 10
BAR_HEIGHT = r.CONTACT + 2 * r.POLY_ENCLOSE_CONTACT_END
BUS_HEIGHT = r.VIA1_DRAWN + 2 * r.VIA1_END_EXTRA
BUS_PITCH = BUS_HEIGHT + 200
BUS_GAP = 700
RISER_OFFSET = 400
ISLAND_GAP = 1300
DUMMY_HEAD_GAP = 300
RING_GAP = 300


@dataclass
class Island:
    """One diffusion island: nets between gates and the gate net of each finger."""

    nets: list
    gates: list
    devices: list

    def __post_init__(self):
        if len(self.nets) != len(self.gates) + 1 or len(self.devices) != len(self.gates):
            raise LayoutError("island needs one more diffusion net than gates")
        if not self.gates:
            raise LayoutError("island has no fingers")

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
class Row:
    """A drawn row: its shapes and where each bus lies."""

    layout: Layout
    buses: dict = field(default_factory=dict)
    x0: int = 0
    x1: int = 0
    ring_y: int = 0
    top_y: int = 0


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


def bus_span(side, slot, width):
    """Bottom and top of bus slot on the inner or outer side."""
    if side == "inner":
        bottom = width + BUS_GAP + slot * BUS_PITCH
        return bottom, bottom + BUS_HEIGHT
    top = -BUS_GAP - slot * BUS_PITCH
    return top - BUS_HEIGHT, top


def draw_row(name, islands, inner_nets, outer_nets, width, length, dummy_net="VSS"):
    """Draw islands side by side with their buses' vias; buses are left to the cell."""
    if width < r.NFET_MIN_WIDTH:
        raise LayoutError(f"finger width {width} nm is below {r.NFET_MIN_WIDTH} nm")
    if length < r.NFET_MIN_LENGTH:
        raise LayoutError(f"gate length {length} nm is below {r.NFET_MIN_LENGTH} nm")
    # Map each net to its bus; a gate net may have one on each side
    side = {(net, "inner"): ("inner", slot) for slot, net in enumerate(inner_nets)}
    side.update({(net, "outer"): ("outer", slot) for slot, net in enumerate(outer_nets)})

    layout = Layout(name)
    outer_bottom = bus_span("outer", max(len(outer_nets) - 1, 0), width)[0]
    head_top = outer_bottom - DUMMY_HEAD_GAP
    head_bottom = head_top - r.CONTACT
    ring_y = head_bottom - RING_GAP
    x = 0
    for island in islands:
        draw_island(layout, island, x, side, width, length, head_bottom, ring_y)
        x += island_width(len(island.gates), length) + ISLAND_GAP
    row = Row(layout, x0=-RISER_OFFSET - STRIPE_WIDTH, x1=x - ISLAND_GAP + RISER_OFFSET + STRIPE_WIDTH,
              ring_y=ring_y)
    for key, (where, slot) in side.items():
        row.buses[key] = bus_span(where, slot, width)
    row.top_y = bus_span("inner", max(len(inner_nets) - 1, 0), width)[1]
    if not inner_nets:
        row.top_y = width + BAR_GAP + BAR_HEIGHT
    return row


def stripe_to_bus(layout, centre, width, bus):
    """Paint a metal 1 stripe from the diffusion to a bus and its via."""
    bottom, top = bus
    half = STRIPE_WIDTH // 2
    if bottom > width:
        layout.paint("metal1", Rect(centre - half, 0, centre + half, top))
    else:
        layout.paint("metal1", Rect(centre - half, bottom, centre + half, width))
    middle = (bottom + top) // 2
    layout.paint("via1", Rect(centre - half, middle - half, centre + half, middle + half))


def draw_island(layout, island, x, side, width, length, head_bottom, ring_y):
    """Paint one island whose left diffusion edge is at x."""
    fingers = len(island.gates)
    right = x + island_width(fingers, length)

    # Diffusion
    layout.paint("ndiff", Rect(x, 0, right, width))

    # Contact stripes on both ends and between gates
    nets = [island.nets[0]] + list(island.nets) + [island.nets[-1]]
    contact_y0 = r.DIFF_ENCLOSE_CONTACT
    contact_y1 = width - r.DIFF_ENCLOSE_CONTACT
    for index, net in enumerate(nets):
        left = x + stripe_x(index, length)
        contact = Rect(left, contact_y0, left + r.CONTACT, contact_y1)
        layout.paint("ndc", contact)
        layout.paint("li", Rect(left, contact_y0 - r.LI_ENCLOSE_CONTACT_END,
                                left + r.CONTACT, contact_y1 + r.LI_ENCLOSE_CONTACT_END))
        layout.paint("mcon", contact)
        keys = [key for key in ((net, "inner"), (net, "outer")) if key in side]
        if len(keys) != 1:
            raise LayoutError(f"diffusion net {net} needs exactly one bus in the row")
        stripe_to_bus(layout, left + r.CONTACT // 2, width, bus_span(*side[keys[0]], width))

    # Gates of each group to their bar
    groups = island.groups()
    for number, (gate_net, indices) in enumerate(groups):
        inner = number == 0
        lefts = [x + gate_x(i + 1, length) for i in indices]
        bar_x0, bar_x1 = lefts[0], lefts[-1] + length
        centre = (bar_x0 + bar_x1) // 2
        half_min = (r.CONTACT + 2 * r.POLY_ENCLOSE_CONTACT) // 2
        bar_x0 = min(bar_x0, centre - half_min)
        bar_x1 = max(bar_x1, centre + half_min)
        if inner:
            bar = Rect(bar_x0, width + BAR_GAP, bar_x1, width + BAR_GAP + BAR_HEIGHT)
            for left in lefts:
                layout.paint("poly", Rect(left, -r.POLY_ENDCAP, left + length, bar.y0))
        else:
            bar = Rect(bar_x0, -BAR_GAP - BAR_HEIGHT, bar_x1, -BAR_GAP)
            for left in lefts:
                layout.paint("poly", Rect(left, bar.y1, left + length, width + r.POLY_ENDCAP))
        layout.paint("poly", bar)
        contact = Rect(bar.x0 + r.POLY_ENCLOSE_CONTACT, bar.y0 + r.POLY_ENCLOSE_CONTACT_END,
                       bar.x1 - r.POLY_ENCLOSE_CONTACT, bar.y1 - r.POLY_ENCLOSE_CONTACT_END)
        layout.paint("pc", contact)

        # Strap on li to a riser beyond the island's end
        if inner:
            riser = x - RISER_OFFSET
            strap = Rect(riser - r.MCON // 2, contact.y0,
                         contact.x1 + r.LI_ENCLOSE_CONTACT_END, contact.y1)
        else:
            riser = right + RISER_OFFSET
            strap = Rect(contact.x0 - r.LI_ENCLOSE_CONTACT_END, contact.y0,
                         riser + r.MCON // 2, contact.y1)
        layout.paint("li", strap)
        layout.paint("mcon", Rect(riser - r.MCON // 2, contact.y0, riser + r.MCON // 2, contact.y1))
        key = (gate_net, "inner" if inner else "outer")
        if key not in side:
            raise LayoutError(f"gate net {gate_net} has no {key[1]} bus in the row")
        bottom, top = bus_span(*side[key], width)
        half = STRIPE_WIDTH // 2
        pad_low = contact.y0 - r.MET1_ENCLOSE_MCON_END
        pad_high = contact.y1 + r.MET1_ENCLOSE_MCON_END
        layout.paint("metal1", Rect(riser - half, min(pad_low, bottom), riser + half, max(pad_high, top)))
        middle = (bottom + top) // 2
        layout.paint("via1", Rect(riser - half, middle - half, riser + half, middle + half))

    # Dummy gates run to the outer ring, where li ties them to VSS
    for index in (0, fingers + 1):
        left = x + gate_x(index, length)
        centre = left + length // 2
        pad = Rect(centre - r.CONTACT // 2 - r.POLY_ENCLOSE_CONTACT, head_bottom - r.POLY_ENCLOSE_CONTACT_END,
                   centre + r.CONTACT // 2 + r.POLY_ENCLOSE_CONTACT, head_bottom + r.CONTACT + r.POLY_ENCLOSE_CONTACT_END)
        layout.paint("poly", Rect(left, pad.y1 - 10, left + length, width + r.POLY_ENDCAP))
        layout.paint("poly", pad)
        contact = Rect(centre - r.CONTACT // 2, head_bottom, centre + r.CONTACT // 2, head_bottom + r.CONTACT)
        layout.paint("pc", contact)
        layout.paint("li", Rect(contact.x0, ring_y - 200, contact.x1, contact.y1 + r.LI_ENCLOSE_CONTACT_END))
