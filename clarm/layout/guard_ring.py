"""Guard rings.

A p-tap ring is a closed ring of tap, licon, li1 and mcon with metal 1 on top,
tied to VSS. An n-tap ring does the same on an n-well, tied to VDD. The ring's
inner edge is the box passed in; the ring grows outwards from it.
"""

from clarm.layout import rules as r
from clarm.layout.magic import Layout, LayoutError, Rect

RING_WIDTH = 410
CONTACT_INSET = (RING_WIDTH - r.CONTACT) // 2


def ring_sides(inner, width):
    """Four rectangles that close a ring of the given width around inner."""
    x0, y0, x1, y1 = inner.x0, inner.y0, inner.x1, inner.y1
    return [
        Rect(x0 - width, y0 - width, x1 + width, y0),
        Rect(x0 - width, y1, x1 + width, y1 + width),
        Rect(x0 - width, y0, x0, y1),
        Rect(x1, y0, x1 + width, y1),
    ]


def centre_lines(inner, width, inset):
    """The ring's contact lines, inset from both edges of each side."""
    grown = Rect(inner.x0 - width + inset, inner.y0 - width + inset,
                 inner.x1 + width - inset, inner.y1 + width - inset)
    shrunk = Rect(inner.x0 - inset, inner.y0 - inset, inner.x1 + inset, inner.y1 + inset)
    return [
        Rect(grown.x0, grown.y0, grown.x1, shrunk.y0),
        Rect(grown.x0, shrunk.y1, grown.x1, grown.y1),
        Rect(grown.x0, shrunk.y0, shrunk.x0, shrunk.y1),
        Rect(shrunk.x1, shrunk.y0, grown.x1, shrunk.y1),
    ]


def draw_ring(layout, inner, kind="p", net=None):
    """Paint a closed tap ring around inner; return its outer box."""
    if inner.width < r.LI_SPACE or inner.height < r.LI_SPACE:
        raise LayoutError(f"ring opening {inner} is too small")
    tap, contact = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}[kind]
    net = net or {"p": "VSS", "n": "VDD"}[kind]
    for side in ring_sides(inner, RING_WIDTH):
        layout.paint(tap, side)
        layout.paint("li", side)
        layout.paint("metal1", side)
    for line in centre_lines(inner, RING_WIDTH, CONTACT_INSET):
        layout.paint(contact, line)
        layout.paint("mcon", line)
    bottom = ring_sides(inner, RING_WIDTH)[0]
    layout.label(net, "metal1", bottom)
    return Rect(inner.x0 - RING_WIDTH, inner.y0 - RING_WIDTH,
                inner.x1 + RING_WIDTH, inner.y1 + RING_WIDTH)


def draw_nwell_ring(layout, inner):
    """Paint an n-well with a closed n-tap ring around inner; return the well's box."""
    outer = draw_ring(layout, inner, kind="n")
    well = Rect(outer.x0 - r.NWELL_ENCLOSE_NTAP, outer.y0 - r.NWELL_ENCLOSE_NTAP,
                outer.x1 + r.NWELL_ENCLOSE_NTAP, outer.y1 + r.NWELL_ENCLOSE_NTAP)
    layout.paint("nwell", well)
    return well


def guard_ring(name, width, height, nwell=False):
    """The guard ring drawn alone: a p-tap ring, with an n-well ring inside when asked."""
    layout = Layout(name)
    inner = Rect(0, 0, width, height)
    if nwell:
        well = draw_nwell_ring(layout, inner)
        space = r.PTAP_TO_NWELL
        inner = Rect(well.x0 - space, well.y0 - space, well.x1 + space, well.y1 + space)
    draw_ring(layout, inner, kind="p")
    return layout
