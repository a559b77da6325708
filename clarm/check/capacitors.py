"""MiM capacitor units: top plates on capm over metal 3."""

from dataclasses import dataclass

import klayout.db as db

from clarm.check import Failure
from clarm.check.layout import body_net, tap_nets


@dataclass
class Plate:
    """One MiM top plate (capm) with the nets of its two plates.

    The top net is traced from capm through via3 to metal 4, and the bottom
    net is the metal 3 under the plate. body is the net of the substrate or
    n-well under the plate, which a dummy may sit on. array, place (column,
    row) and grid (last column, last row) are set once the array is found.
    """

    polygon: db.Polygon
    top: str
    bottom: str
    own: bool
    body: str = ""
    array: int = -1
    place: tuple = ()
    grid: tuple = ()

    def terminals(self):
        return {self.top, self.bottom}

    def bodies(self):
        return set()

    def ties(self, bodies):
        # Let a dummy's plate sit on the ground under it, where it adds nothing to a member
        plates = [("top plate", self.top), ("bottom plate", self.bottom)]
        return [(word, net) for word, net in plates if net != self.body]

    def dummy(self):
        return self.top == self.bottom

    def device(self):
        return f"capacitor from {self.top} to {self.bottom}"

    def label(self):
        return f"MiM unit with top plate {self.top} and bottom plate {self.bottom}"

    def container(self):
        return self.array


def find_plates(view):
    """Every MiM top plate of the cell with its plate nets; return (plates, failures)."""
    name = view.name
    own_plates = view.own_region("capm")
    wells, well_nets, substrate = tap_nets(view)
    plates = []
    failures = []
    for polygon in view.regions["capm"].each():
        place = view.place(polygon.bbox())
        region = db.Region(polygon)

        # Require metal 3 under the whole top plate, as its bottom plate
        if not (region - view.regions["met3"]).is_empty():
            failures.append(Failure("device_unassigned", name, place,
                                    "a MiM top plate with no metal 3 under all of it is no capacitor unit"))
            continue

        # Name the two plates' nets
        nets = [view.net("capm", polygon), view.net("met3", polygon)]
        labels, shorted = view.terminal_names(nets)
        if shorted:
            failures.append(Failure("label_short", name, place, f"one net carries the labels {shorted}"))
            continue
        own = not (region & own_plates).is_empty()
        body = body_net(region, wells, well_nets, substrate)
        plates.append(Plate(polygon, labels[0], labels[1], own, body))

    # Order plates by place, so that reports come in the same order on every run
    plates.sort(key=lambda plate: (plate.polygon.bbox().left, plate.polygon.bbox().bottom))
    return plates, failures


def matches(plate, member):
    """True when a top plate belongs to a member declared by its plate nets."""
    if plate.dummy():
        return False
    return all(getattr(plate, key) == member[key] for key in ("top", "bottom") if key in member)


def check_partners(view, group, members, regions, describe):
    """Require each member's units to be the half-turn images of one other member's units; return the failures.

    The half turn about the array's centre takes the place (column, row) to
    (last column - column, last row - row). Every unit of a member must land
    on a unit of one and the same other member, so that each capacitor and
    its partner see the same surroundings turned round.
    """
    if not all(unit.grid for units in regions for unit in units):
        return []
    owner = {unit.place: position for position, units in enumerate(regions) for unit in units}
    failures = []
    for position, units in enumerate(regions):
        images = []
        for unit in units:
            column, row = unit.place
            last_column, last_row = unit.grid
            images.append(owner.get((last_column - column, last_row - row)))
        partners = set(images)
        if len(partners) == 1 and None not in partners and position not in partners:
            continue

        # Report at the first unit that lands on no other member, or else on a second one
        wrong = next((index for index, other in enumerate(images) if other is None or other == position),
                     next(index for index, other in enumerate(images) if other != images[0]))
        words = sorted("a place of no member" if other is None else "its own units" if other == position
                       else describe(members[other]) for other in partners)
        failures.append(Failure("partner_not_image", view.name, view.place(units[wrong].polygon.bbox()),
                                f"group {group}: the half-turn images of the units of {describe(members[position])}"
                                f" land on {' and '.join(words)}, not on one other member"))
    return failures
