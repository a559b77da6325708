"""Guard rings."""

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


def draw_ring(layout, inner, kind="p", net=None, label=True):
    """Paint a closed tap ring of tap, licon, li and mcon under metal 1 around inner.

    A p-tap ring is tied to VSS and an n-tap ring to VDD. The ring grows
    outwards from the box inner; the function returns its outer box. With
    label false the ring gets neither label nor metal 2, for a ring that
    its cell wires and labels itself.
    """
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
    if label and kind == "p":
        layout.label(net, "metal1", bottom)
    elif label:
        # Lift the n-tap ring's net to metal 2, since the metal 1 VSS ring encloses it
        inset = (RING_WIDTH - r.VIA1_DRAWN) // 2
        layout.paint("via1", Rect(bottom.x0 + inset, bottom.y0 + inset, bottom.x1 - inset, bottom.y1 - inset))
        layout.paint("metal2", bottom)
        layout.label(net, "metal2", bottom)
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
