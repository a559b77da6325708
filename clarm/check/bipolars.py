"""PNP units: p+ emitters in an n-well under the PNP marker."""

from dataclasses import dataclass

import klayout.db as db

from clarm.check import Failure
from clarm.check.layout import tap_nets


@dataclass
class Emitter:
    """One PNP emitter (p+ diffusion in an n-well under pnpid) with its terminal nets.

    The base is the net of the n-tap inside the emitter's n-well, and the
    collector the labelled net of the p-taps outside every n-well that
    touch the emitter's marker, or of all of them where none does. array is
    set once the array is found.
    """

    polygon: db.Polygon
    emitter: str
    base: str
    collector: str
    own: bool
    array: int = -1
    place: tuple = ()
    grid: tuple = ()

    def terminals(self):
        return {self.emitter, self.base, self.collector}

    def bodies(self):
        return {self.base, self.collector}

    def ties(self, bodies):
        # Let a dummy's emitter sit on its own base or on the substrate, where it is off.
        # Let its well and substrate share a member's base or collector net, which
        # an array with one common n-well cannot avoid.
        found = []
        if self.emitter not in (self.base, self.collector):
            found.append(("emitter", self.emitter))
        found += [(word, net) for word, net in (("base", self.base), ("collector", self.collector))
                  if net not in bodies]
        return found

    def dummy(self):
        return self.emitter == self.base

    def device(self):
        return f"PNP with emitter {self.emitter}, base {self.base} and collector {self.collector}"

    def label(self):
        return f"PNP unit with emitter {self.emitter} and base {self.base}"

    def container(self):
        return self.array


def find_emitters(view):
    """Every PNP emitter of the cell with its terminal nets; return (emitters, failures).

    Every diffusion piece that touches the PNP marker must be an emitter:
    inside the marker, inside one n-well and under p+ implant. A piece that
    poly crosses is left to the gate finder, which fails its gate region.
    """
    name = view.name
    marker = view.regions["pnp_marker"]
    own_diff = view.own_region("diff")
    ntaps = view.regions["tap"] & view.regions["nsdm"]
    ptaps = (view.regions["tap"] & view.regions["psdm"]) - view.regions["nwell"]
    _wells, _well_nets, substrate = tap_nets(view)
    emitters = []
    failures = []
    for polygon in view.regions["diff"].interacting(marker).each():
        place = view.place(polygon.bbox())
        region = db.Region(polygon)
        if not (region & view.regions["poly"]).is_empty():
            continue

        # Require p+ diffusion inside the marker and inside one n-well
        wells = list(view.regions["nwell"].interacting(region).each())
        if (not (region - marker).is_empty() or not (region - view.regions["psdm"]).is_empty()
                or len(wells) != 1 or not (region - db.Region(wells[0])).is_empty()):
            failures.append(Failure("device_unassigned", name, place,
                                    "diffusion under the PNP marker that is no p+ emitter inside one n-well"))
            continue

        # Find the base through the n-taps of the emitter's well
        base_nets = {}
        for tap in (ntaps & db.Region(wells[0])).each():
            net = view.net("tap", tap)
            if net is not None:
                base_nets.setdefault(net.cluster_id, net)
        if len(base_nets) != 1:
            failures.append(Failure("device_unassigned", name, place,
                                    f"a PNP emitter whose n-well holds n-taps on {len(base_nets)} nets has no one base"))
            continue

        # Find the collector through the p-taps at the emitter's marker, else all of the substrate
        pieces = ptaps.interacting(marker.interacting(region))
        collectors = ({view.net_name(view.net("tap", piece)) for piece in pieces.each()} - {""}
                      if not pieces.is_empty() else substrate)
        if len(collectors) != 1:
            failures.append(Failure("device_unassigned", name, place,
                                    f"a PNP emitter whose substrate has p-taps on {len(collectors)} labelled nets"
                                    " has no one collector"))
            continue

        # Name the emitter's and the base's nets
        nets = [view.net("sd", polygon), next(iter(base_nets.values()))]
        labels, shorted = view.terminal_names(nets)
        if shorted or "," in next(iter(collectors)):
            failures.append(Failure("label_short", name, place,
                                    f"one net carries the labels {shorted or next(iter(collectors))}"))
            continue
        own = not (region & own_diff).is_empty()
        emitters.append(Emitter(polygon, labels[0], labels[1], next(iter(collectors)), own))

    # Order emitters by place, so that reports come in the same order on every run
    emitters.sort(key=lambda emitter: (emitter.polygon.bbox().left, emitter.polygon.bbox().bottom))
    return emitters, failures


def matches(emitter, member):
    """True when an emitter belongs to a member declared by its terminal nets."""
    if emitter.dummy():
        return False
    return all(getattr(emitter, key) == member[key] for key in ("emitter", "base", "collector") if key in member)
