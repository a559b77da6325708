"""Gate-bar rule: both bars of every member finger reach the gate's metal 1 through contacts."""

import klayout.db as db

from clarm.check import Failure


class Index:
    """The pieces of one layer, found by the boxes they overlap.

    A query of a whole-cell region costs milliseconds in a large cell, so the
    pieces near a few shapes are picked by their bounding boxes first and
    tested exactly in small regions.
    """

    def __init__(self, region):
        self.pieces = [(piece.bbox(), piece) for piece in region.each()]

    def overlapping(self, shapes):
        """The pieces that overlap any of the shapes, not those that only touch them."""
        reach = db.Box()
        for shape in shapes:
            reach += shape.bbox()
        near = [piece for box, piece in self.pieces if box.overlaps(reach)]
        if not near:
            return []
        return list(db.Region(near).overlapping(db.Region(shapes)).each())


class BarTracer:
    """The metal 1 that each gate bar of a cell reaches through licon, li and mcon."""

    def __init__(self, view):
        self.layers = [Index(view.regions[name]) for name in ("licon", "li", "mcon", "met1")]
        self.found = {}

    def metal(self, bar):
        key = (bar.bbox().left, bar.bbox().bottom, bar.bbox().right, bar.bbox().top)
        if key not in self.found:
            shapes = [bar]
            for layer in self.layers:
                shapes = layer.overlapping(shapes) if shapes else []
            self.found[key] = shapes
        return self.found[key]


def check_bars(view, group, gates, tracer):
    """Check the two gate bars of every finger of one member; return the failures.

    A bar is a piece of poly outside the diffusion that touches the finger
    at one of its ends. Both bars must reach metal 1 through contacts, and
    every metal 1 piece that they reach must be one net through metal and
    vias alone, which carries the gate's label where the gate has one. So a
    bar that hangs on its fingers alone fails, although the fingers join it
    to the other bar in poly.
    """
    name = view.name
    outside = view.regions["poly"] - view.regions["diff"]
    failures = []
    reported = set()
    for gate in gates:
        place = view.place(gate.polygon.bbox())
        bars = list(outside.interacting(db.Region(gate.polygon)).each())
        if len(bars) != 2:
            failures.append(Failure("gate_bar_open", name, place,
                                    f"group {group}: the finger of the {gate.label()} has {len(bars)} gate bars,"
                                    " not two"))
            continue

        # Trace each bar to its metal 1, and report each bare bar once
        nets = {}
        for bar in bars:
            pieces = tracer.metal(bar)
            key = (bar.bbox().left, bar.bbox().bottom, bar.bbox().right, bar.bbox().top)
            if not pieces:
                if key not in reported:
                    reported.add(key)
                    failures.append(Failure("gate_bar_open", name, view.place(bar.bbox()),
                                            f"group {group}: a gate bar of the {gate.label()} reaches no metal 1"
                                            " through contacts"))
                continue
            for piece in pieces:
                net = view.metal_net("met1", piece)
                nets[net.cluster_id if net is not None else None] = view.net_name(net)
        if len(nets) > 1:
            failures.append(Failure("gate_bar_open", name, place,
                                    f"group {group}: the bars of the {gate.label()} reach metal 1 on"
                                    f" {len(nets)} nets that metal does not join"))
        elif len(nets) == 1 and not gate.gate.startswith("$"):
            (label,) = nets.values()
            if label != gate.gate:
                seen = f"net {label}" if label else "a net of no label"
                failures.append(Failure("gate_bar_open", name, place,
                                        f"group {group}: the bars of the {gate.label()} reach metal 1 on {seen},"
                                        f" not on {gate.gate}"))
    return failures
