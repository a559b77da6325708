"""Resistor units: bodies under the poly resistor marker, their strings and rows."""

from dataclasses import dataclass

import klayout.db as db

from clarm.check import Failure


@dataclass
class Unit:
    """One resistor body (poly under poly.res) with the nets of its two heads.

    ends holds the labelled nets of the resistor that the unit belongs to,
    and row the number of its row; both are set once all units are found.
    """

    polygon: db.Polygon
    heads: tuple
    vertical: bool
    own: bool
    ends: frozenset = frozenset()
    row: int = -1

    def terminals(self):
        return set(self.heads)

    def bodies(self):
        return set()

    def ties(self, bodies):
        return [("head", head) for head in self.heads]

    def dummy(self):
        return self.heads[0] == self.heads[1]

    def device(self):
        return f"resistor between {' and '.join(sorted(self.ends)) or 'no label'}"

    def label(self):
        return f"resistor unit between {' and '.join(self.heads)}"

    def container(self):
        return self.row


def labelled(net):
    """True for a net named by a label, False for a net named by its cluster."""
    return not net.startswith("$")


def head_sides(body, heads):
    """The sides of the body's box (bottom, top, left, right) that each head piece lies on."""
    box = body.bbox()
    probes = {
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
    }
    sides = []
    for head in heads:
        region = db.Region(head)
        sides.append({side for side, probe in probes.items() if not (region & db.Region(probe)).is_empty()})
    return sides


def find_units(view):
    """Every resistor body of the cell with its head nets; return (units, failures)."""
    name = view.name
    heads = view.regions["head"]
    own_bodies = view.own_region("poly") & view.own_region("poly_resistor")
    units = []
    failures = []
    for body in view.regions["body"].each():
        place = view.place(body.bbox())
        region = db.Region(body)

        # Find the two heads, one at each end of the body
        pieces = list(heads.interacting(region).each())
        if len(pieces) != 2:
            failures.append(Failure("device_unassigned", name, place,
                                    f"a resistor body with {len(pieces)} head pieces is no resistor unit"))
            continue
        sides = head_sides(body, pieces)
        if sides in ([{"bottom"}, {"top"}], [{"top"}, {"bottom"}]):
            vertical = True
        elif sides in ([{"left"}, {"right"}], [{"right"}, {"left"}]):
            vertical = False
        else:
            failures.append(Failure("device_unassigned", name, place,
                                    "a resistor body whose heads are not at opposite ends is no resistor unit"))
            continue

        # Name the heads' nets
        labels, shorted = view.terminal_names([view.net("poly", piece) for piece in pieces])
        if shorted:
            failures.append(Failure("label_short", name, place, f"one net carries the labels {shorted}"))
            continue
        own = not (region & own_bodies).is_empty()
        units.append(Unit(body, tuple(sorted(labels)), vertical, own))
    join_strings(units)

    # Order units by place, so that reports come in the same order on every run
    units.sort(key=lambda unit: (unit.polygon.bbox().left, unit.polygon.bbox().bottom))
    return units, failures


def join_strings(units):
    """Join units that share a net of no label into one resistor, and give each unit its resistor's ends.

    A dummy joins nothing, so that a dummy tied to a string's inner net
    never adds a unit to the string.
    """
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join through each inner net
    first_on = {}
    for index, unit in enumerate(units):
        if unit.dummy():
            continue
        for net in unit.heads:
            if labelled(net):
                continue
            if net in first_on:
                parent[root(index)] = root(first_on[net])
            else:
                first_on[net] = index

    # Collect each resistor's labelled ends
    ends = {}
    for index, unit in enumerate(units):
        ends.setdefault(root(index), set()).update(net for net in unit.heads if labelled(net))
    for index, unit in enumerate(units):
        unit.ends = frozenset(ends[root(index)])


def matches(unit, member):
    """True when a unit belongs to a member declared by its resistor's ends."""
    if unit.dummy() or len(unit.ends) < 2:
        return False
    wanted = [member[key] for key in ("plus", "minus") if key in member]
    if len(wanted) == 2:
        return set(wanted) == unit.ends and wanted[0] != wanted[1]
    return wanted[0] in unit.ends


def row_ends(units):
    """The two outermost units of each row; return {row: ends}.

    A row of vertical bodies holds the units whose bodies span the same y
    extent, ordered by x, and a row of horizontal bodies the same x extent,
    ordered by y.
    """
    rows = {}
    for unit in units:
        box = unit.polygon.bbox()
        key = (True, box.bottom, box.top) if unit.vertical else (False, box.left, box.right)
        rows.setdefault(key, []).append(unit)
    ends = {}
    for number, key in enumerate(sorted(rows)):
        vertical = key[0]
        order = sorted(rows[key], key=lambda unit: unit.polygon.bbox().left if vertical else unit.polygon.bbox().bottom)
        for unit in order:
            unit.row = number
        ends[number] = (order[0], order[-1])
    return ends
