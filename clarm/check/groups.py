"""Matched-group rules: one common centroid on the grid, dummies at island and row ends and around arrays."""

from collections.abc import Callable
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from clarm import sizing
from clarm.check import Failure
from clarm.check import bipolars, capacitors, resistors
from clarm.check.bars import BarTracer, check_bars
from clarm.check.arrays import array_ring
from clarm.check.layout import body_net, tap_nets
from clarm.layout.rules import GRID


@dataclass
class Gate:
    """One gate region (poly over diffusion) with its island, terminal nets and body net.

    The body is the net of the tap that biases the gate's well or substrate:
    an n-tap inside the gate's n-well, else a p-tap outside every n-well.
    """

    polygon: db.Polygon
    island: int
    gate: str
    sides: tuple
    own: bool
    body: str = ""

    def terminals(self):
        return {self.gate, *self.sides}

    def bodies(self):
        return set()

    def ties(self, bodies):
        # Let a dummy's gate sit on its own body net, where it is off whatever its diffusion does
        if self.gate == self.body:
            return []
        return [("gate", self.gate)]

    def device(self):
        return f"gate {self.gate} between {' and '.join(self.sides)}"

    def label(self):
        return f"gate on {self.gate} between {' and '.join(self.sides)}"

    def container(self):
        return self.island


@dataclass
class Kind:
    """The words of one device kind in a group's checks, and its member test.

    end names the dummy that the rules require, and stray what an own
    unit in no group fails to do.
    """

    unit: str
    units: str
    container: str
    end: str
    stray: str
    matches: Callable


def area_and_moments(polygon):
    """Exact area and first moments of a polygon, holes taken out."""
    def contour(points):
        area = moment_x = moment_y = Fraction(0)
        for index, point in enumerate(points):
            following = points[(index + 1) % len(points)]
            cross = point.x * following.y - following.x * point.y
            area += Fraction(cross, 2)
            moment_x += Fraction((point.x + following.x) * cross, 6)
            moment_y += Fraction((point.y + following.y) * cross, 6)
        return area, moment_x, moment_y

    area, moment_x, moment_y = contour(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour(list(polygon.each_point_hole(hole)))
        area -= abs(hole_area)
        moment_x -= hole_x if hole_area > 0 else -hole_x
        moment_y -= hole_y if hole_area > 0 else -hole_y
    sign = 1 if area > 0 else -1
    return abs(area), sign * moment_x, sign * moment_y


def centroid(devices):
    """The exact area centroid of a set of gate regions or resistor bodies, in database units."""
    area = moment_x = moment_y = Fraction(0)
    for device in devices:
        part, part_x, part_y = area_and_moments(device.polygon)
        area += part
        moment_x += part_x
        moment_y += part_y
    return moment_x / area, moment_y / area


def find_gates(view):
    """Every gate region of the cell with its terminal nets; return (gates, failures)."""
    name = view.name
    islands = list(view.regions["diff"].each())
    own_gates = view.own_region("poly") & view.own_region("diff")
    sd = view.regions["sd"]
    wells, well_nets, substrate = tap_nets(view)
    gates = []
    failures = []
    for polygon in view.regions["gate"].each():
        place = view.place(polygon.bbox())
        region = db.Region(polygon)

        # Find the island and the two diffusion sides
        island = [index for index, piece in enumerate(islands) if db.Region(piece).covering(region).count()]
        sides = list(sd.interacting(region).each())
        if len(island) != 1 or len(sides) != 2:
            failures.append(Failure("device_unassigned", name, place,
                                    f"a gate region with {len(sides)} diffusion sides is no transistor"))
            continue

        # Refuse a gate under the resistor marker, whose poly the tracing splits away
        if not (region & view.regions["poly_resistor"]).is_empty():
            failures.append(Failure("device_unassigned", name, place,
                                    "a gate region under the poly resistor marker is no transistor"))
            continue

        # Refuse a gate in diffusion under the PNP marker, which is a PNP emitter
        if not (db.Region(islands[island[0]]) & view.regions["pnp_marker"]).is_empty():
            failures.append(Failure("device_unassigned", name, place,
                                    "a gate region in diffusion under the PNP marker is no transistor"))
            continue
        nets = [view.net("poly", polygon)] + [view.net("sd", side) for side in sides]
        labels, shorted = view.terminal_names(nets)
        if shorted:
            failures.append(Failure("label_short", name, place, f"one net carries the labels {shorted}"))
            continue
        own = not (region & own_gates).is_empty()
        body = body_net(region, wells, well_nets, substrate)
        gates.append(Gate(polygon, island[0], labels[0], tuple(sorted(labels[1:])), own, body))
    return gates, failures


def matches(gate, member):
    """True when a gate region belongs to a member declared by its terminal nets."""
    first, second = gate.sides
    if first == second:
        return False
    if "gate" in member and gate.gate != member["gate"]:
        return False
    wanted = [member[key] for key in ("source", "drain") if key in member]
    if len(wanted) == 2:
        return sorted(wanted) == [first, second] and wanted[0] != wanted[1]
    return all(net in gate.sides for net in wanted)


def describe(member):
    """A member's terminals in the order of the sizing file's terminal list."""
    keys = sorted(member, key=sizing.TERMINALS.index)
    return " ".join(f"{key} {member[key]}" for key in keys)


def nanometres(view):
    """Nanometres per database unit, exactly."""
    return Fraction(round(view.dbu * 1e6), 1000)


def centroid_micron(point, dbu):
    return tuple(float(value) * dbu for value in point)


def island_ends(gates, view):
    """The two outermost gates of each island, along the island; return ({island: ends}, failures)."""
    by_island = {}
    for gate in gates:
        by_island.setdefault(gate.island, []).append(gate)
    islands = list(view.regions["diff"].each())
    ends = {}
    failures = []
    for index, members in by_island.items():
        box = islands[index].bbox()
        if all(gate.polygon.bbox().height() == box.height() for gate in members):
            order = sorted(members, key=lambda gate: gate.polygon.bbox().left)
        elif all(gate.polygon.bbox().width() == box.width() for gate in members):
            order = sorted(members, key=lambda gate: gate.polygon.bbox().bottom)
        else:
            failures.append(Failure("device_unassigned", view.name, view.place(box),
                                    "the island's gates do not all cross it the same way"))
            continue
        ends[index] = (order[0], order[-1])
    return ends, failures


# Words and member test of each device kind, by the kind names of the sizing reader
KINDS = {
    "transistor": Kind("gate", "gates", "island", "end dummy", "ends no island", matches),
    "resistor": Kind("resistor unit", "units", "row", "end dummy", "ends no row", resistors.matches),
    "capacitor": Kind("MiM unit", "units", "array", "ring dummy", "lies in no dummy ring", capacitors.matches),
    "bipolar": Kind("PNP unit", "units", "array", "ring dummy", "lies in no dummy ring", bipolars.matches),
}


def match_one(view, kind, candidates, member, where):
    """The units of the one device that a declared member matches; return (units, failure or None)."""
    regions = [device for device in candidates if kind.matches(device, member)]
    matched = sorted({device.device() for device in regions})
    if not regions:
        return regions, Failure("member_missing", view.name, view.place(view.top.bbox()),
                                f"{where} matches no {kind.unit}")
    if len(matched) > 1:
        return regions, Failure("member_ambiguous", view.name, view.place(regions[0].polygon.bbox()),
                                f"{where} matches more than one device: {'; '.join(matched)}")
    return regions, None


def check_groups(view, groups, devices, singles=None):
    """Check every declared group and single of the cell; return (failures, summary lines).

    devices maps each kind name to its units: gate regions of transistors,
    resistor bodies, MiM top plates and PNP emitters. A group's members are
    of one kind, since the sizing reader refuses a group that mixes kinds.
    singles maps a name to one member, which must match exactly one device
    that no group member and no other single holds. A single has no
    centroid and no dummy rule.
    """
    name = view.name
    singles = singles or {}
    failures = []
    lines = []
    labels = view.labels()

    # Fail a declared net that has no label in the cell
    declared = [(f"group {group}", member) for group, members in groups.items() for member in members]
    declared += [(f"single {single}", member) for single, member in singles.items()]
    for where, member in declared:
        for terminal, net in member.items():
            if net not in labels:
                failures.append(Failure("net_unlabelled", name, view.place(view.top.bbox()),
                                        f"{where} declares {terminal} {net}, which no label names"))
    if failures:
        return failures, lines

    # Collect each member's units
    assigned = {}
    terminals = set()
    bodies = set()
    found = {}
    kinds = {}
    for group, members in groups.items():
        kinds[group] = sizing.member_kind(members[0])
        kind = KINDS[kinds[group]]
        candidates = devices[kinds[group]]
        for position, member in enumerate(members):
            where = f"group {group} member {describe(member)}"
            regions, failure = match_one(view, kind, candidates, member, where)
            if failure:
                failures.append(failure)
                continue
            for device in regions:
                if id(device) in assigned and assigned[id(device)][0] == group:
                    failures.append(Failure("member_overlap", name, view.place(device.polygon.bbox()),
                                            f"{where} shares a {kind.unit} with {assigned[id(device)][1]}"))
                assigned.setdefault(id(device), (group, f"member {describe(member)}"))
                terminals |= device.terminals()
                bodies |= device.bodies()
            found[(group, position)] = regions

    # Match each single to one device that no member and no other single holds
    for single, member in singles.items():
        kind_name = sizing.member_kind(member)
        kind = KINDS[kind_name]
        where = f"single {single} {describe(member)}"
        regions, failure = match_one(view, kind, devices[kind_name], member, where)
        if failure:
            failures.append(failure)
            continue
        shared = [device for device in regions if id(device) in assigned]
        if shared:
            count = f"{len(shared)} {kind.units}" if len(shared) > 1 else f"a {kind.unit}"
            failures.append(Failure("member_overlap", name, view.place(shared[0].polygon.bbox()),
                                    f"{where} shares {count} with {assigned[id(shared[0])][1]}"))
            continue
        for device in regions:
            assigned[id(device)] = (None, f"single {single}")
        lines.append(f"single {single}: {regions[0].device()}, {len(regions)} {kind.units}")
    if failures:
        return failures, lines

    # Find the ends of every island and every row, and the ring of every array.
    # In a cell of singles alone take only an island's end gate whose drain and
    # source are one net for a dummy, so that a lone device that ends its own
    # island must still be a single.
    ends = {kind: {} for kind in KINDS}
    empty = {kind: {} for kind in KINDS}
    if not groups:
        island_pairs, failures = island_ends(devices["transistor"], view)
        ends["transistor"] = {island: tuple(end for end in pair if len(set(end.sides)) == 1)
                              for island, pair in island_pairs.items()}
    if groups:
        ends["transistor"], failures = island_ends(devices["transistor"], view)
        ends["resistor"] = resistors.row_ends(devices["resistor"])
        for name_of_kind in ("capacitor", "bipolar"):
            ring, holes, found_ring = array_ring(devices[name_of_kind], view)
            ends[name_of_kind] = ring
            empty[name_of_kind] = holes
            failures += found_ring
    tracer = BarTracer(view)
    for group, members in groups.items():
        kind = KINDS[kinds[group]]
        regions = [found[(group, position)] for position in range(len(members))]

        # Require one centroid for all members, on the grid
        points = [centroid(part) for part in regions]
        places = [centroid_micron(point, view.dbu) for point in points]
        shown = ", ".join(f"{describe(member)} at ({x:.4f}, {y:.4f})" for member, (x, y) in zip(members, places))
        first = points[0]
        place = places[0]
        scale = nanometres(view)
        if any(point != first for point in points):
            spread = max(max(abs(a[0] - b[0]), abs(a[1] - b[1])) for a in points for b in points) * scale
            failures.append(Failure("centroid_apart", name, place,
                                    f"group {group} has centroids up to {float(spread):g} nm apart: {shown} um"))
        elif any((value * scale / GRID).denominator != 1 for value in first):
            failures.append(Failure("centroid_off_grid", name, place,
                                    f"group {group} has its centroid off the {GRID} nm grid: {shown} um"))

        # Require MiM partners to be half-turn images, and both bars of every finger on the gate's metal
        if kinds[group] == "capacitor":
            failures += capacitors.check_partners(view, group, members, regions, describe)
        if kinds[group] == "transistor":
            for part in regions:
                failures += check_bars(view, group, part, tracer)

        # Require a dummy at both ends of every island or row, and all around every array, that holds a member
        containers = sorted({device.container() for part in regions for device in part})
        for container in containers:
            for end in ends[kinds[group]].get(container, ()):
                where = view.place(end.polygon.bbox())
                tied = [(word, net) for word, net in end.ties(bodies) if net in terminals]
                if id(end) in assigned:
                    failures.append(Failure("dummy_missing", name, where,
                                            f"group {group}: the {kind.container}'s {kind.end} is a {kind.unit}"
                                            f" of {assigned[id(end)][1]}"))
                elif tied:
                    failures.append(Failure("dummy_tied", name, where,
                                            f"group {group}: the {kind.end}'s {tied[0][0]} is on {tied[0][1]},"
                                            " a member's terminal"))
            for where in empty[kinds[group]].get(container, ()):
                failures.append(Failure("dummy_missing", name, where,
                                        f"group {group}: the {kind.container}'s dummy ring has no unit here"))
        counts = "/".join(str(len(part)) for part in regions)
        lines.append(f"group {group}: {shown} um, {counts} {kind.units}, {len(containers)} {kind.container}s")

    # Fail any own device that is neither a member, a single nor an end or ring dummy
    end_ids = {id(end) for by_container in ends.values() for found_ends in by_container.values() for end in found_ends}
    for name_of_kind, units in devices.items():
        stray = KINDS[name_of_kind].stray if groups else "is no shorted dummy at an island's end"
        for unit in units:
            if unit.own and id(unit) not in assigned and id(unit) not in end_ids:
                failures.append(Failure("device_unassigned", name, view.place(unit.polygon.bbox()),
                                        f"{unit.label()} is in no group, is no single and {stray}"))
    return failures, lines
