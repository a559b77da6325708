"""Guard-ring rule: one closed p-tap ring on VSS around a cell's devices."""

import klayout.db as db

from clarm.check import Failure
from clarm.check.layout import DEVICE_LAYERS

# Let no point of the ring lie farther than this from a contact, in x and in y.
# The generators space the ring's contacts at 340 nm, so 1 um fails a run of
# missing contacts longer than 2 um and no more.
CONTACT_REACH = 1000

RING_NET = "VSS"


def holds_devices(view):
    """True when the cell's tree holds any device layer."""
    return any(not view.regions[name].is_empty() for name in DEVICE_LAYERS)


def gap_places(tap):
    """Where a broken ring opens: the stretches of its bounding box that the tap leaves open."""
    box = tap.bbox()
    outside = db.Region(box) - tap
    places = []
    for edge in outside.edges().merged().each():
        on_left_or_right = edge.dx() == 0 and edge.p1.x in (box.left, box.right)
        on_bottom_or_top = edge.dy() == 0 and edge.p1.y in (box.bottom, box.top)
        if on_left_or_right or on_bottom_or_top:
            places.append(edge.bbox().center())
    return places


def check_ring(view):
    """Check the cell's own outer p-tap ring; return (failures, summary)."""
    name = view.name
    tap = view.own_region("tap") & view.own_region("psdm")
    if tap.is_empty():
        box = view.top.bbox()
        return [Failure("ring_missing", name, view.place(box), "the cell holds no p-tap of its own")], None

    # Take the piece of largest extent as the outer ring
    pieces = sorted(tap.each(), key=lambda piece: (-piece.bbox().area(), piece.bbox().left, piece.bbox().bottom))
    ring = pieces[0]
    if ring.holes() == 0:
        places = gap_places(tap) or [ring.bbox().center()]
        return [Failure("ring_open", name, view.place(db.Box(place, place)),
                        "the outer p-tap ring is not closed") for place in places], None
    if ring.holes() > 1:
        return [Failure("ring_holes", name, view.place(ring.bbox()),
                        f"the outer p-tap ring has {ring.holes()} holes, not one")], None
    failures = []

    # Require every device shape inside the ring's hole
    hole = db.Region(db.Polygon([point for point in ring.each_point_hole(0)]))
    own_ring = db.Region(ring)
    for layer in DEVICE_LAYERS:
        outside = (view.regions[layer] - own_ring) - hole
        for piece in outside.each():
            failures.append(Failure("device_outside_ring", name, view.place(piece.bbox()),
                                    f"{layer} lies outside the outer p-tap ring"))

    # Require contacts along the whole ring, on a net of VSS
    contacts = view.regions["licon"] & own_ring
    bare = own_ring - contacts.sized(CONTACT_REACH)
    for piece in bare.each():
        failures.append(Failure("ring_uncontacted", name, view.place(piece.bbox()),
                                f"the ring runs more than {CONTACT_REACH / 1000:g} um from its nearest contact"))
    net = view.net_name(view.net("tap", ring))
    if net != RING_NET:
        seen = f"net {net}" if net else "a net of no label"
        failures.append(Failure("ring_not_vss", name, view.place(ring.bbox()),
                                f"the outer p-tap ring is on {seen}, not {RING_NET}"))
        return failures, None
    found, straps = check_tie(view, own_ring)
    failures += found
    tie = "" if found else " through metal"
    summary = f"ring closed, {contacts.count()} contacts, {straps} metal 1 contacts, on {net}{tie}"
    return failures, summary


def check_tie(view, own_ring):
    """Require metal 1 contacts along the whole ring, on metal that reaches VSS through metal alone.

    The ring's tap reaches its li through the contacts above, and its li
    reaches metal 1 through mcon, so with mcon within 1 um of every point
    the ring's only path through li is a local one. A tie that runs through
    li or poly anywhere else fails, since a 0.17 um strip of li has about
    12.8 ohm a square.
    """
    name = view.name
    failures = []

    # Require mcon along the whole ring
    cuts = view.regions["mcon"] & own_ring
    bare = own_ring - cuts.sized(CONTACT_REACH)
    for piece in bare.each():
        failures.append(Failure("ring_unstrapped", name, view.place(piece.bbox()),
                                f"the ring runs more than {CONTACT_REACH / 1000:g} um from its nearest metal 1"
                                " contact"))

    # Require every metal 1 piece over the ring's mcon on VSS through metal alone
    for piece in view.regions["met1"].overlapping(cuts).each():
        net = view.net_name(view.metal_net("met1", piece))
        if net != RING_NET:
            seen = f"only net {net}" if net else "no label"
            failures.append(Failure("ring_not_tied", name, view.place(piece.bbox()),
                                    f"the ring's metal 1 reaches {seen} through metal, not {RING_NET}"))
    return failures, cuts.count()
