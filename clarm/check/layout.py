"""GDS reading and net tracing for the layout checker."""

from pathlib import Path

import klayout.db as db

from clarm.check import CheckError, Failure

# Drawing layers of sky130 by GDS layer and datatype
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "poly_resistor": (66, 13), "urpm": (79, 20), "rpm": (86, 20),
    "capm": (89, 44), "pnp_marker": (82, 44),
    # Mark the low-threshold fets, which Magic writes over nfet_01v8_lvt and pfet_01v8_lvt
    "lvtn": (125, 44),
}

# Label texts of each conductor, and the pin boxes that Magic writes beside them
LABELS = {"poly": (66, 5), "li": (67, 5), "met1": (68, 5), "met2": (69, 5),
          "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {(layer, 16) for layer, _datatype in LABELS.values()}
KNOWN = set(DRAWN.values()) | set(LABELS.values()) | PINS

# Layers that hold devices, which a guard ring must enclose
DEVICE_LAYERS = ("diff", "tap", "poly", "nwell", "capm")

# Join conductors through each cut, as the kit's connectivity does.
# Inside a MiM top plate via3 lands on capm, so only metal 3 outside every
# top plate (met3_free) meets via3, and the two plates stay apart.
CUTS = [
    ("licon", ("sd", "tap", "poly"), "li"),
    ("mcon", ("li",), "met1"),
    ("via", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via3", ("met3_free", "capm"), "met4"),
    ("via4", ("met4",), "met5"),
]
CONDUCTORS = ("sd", "tap", "poly", "li", "met1", "met2", "met3", "met4", "met5", "capm")

# Metals and their cuts alone, for the ties that must not lean on li or poly
METALS = ("met1", "met2", "met3", "met4", "met5")
METAL_CUTS = [("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3_free", "met4"),
              ("via4", "met4", "met5")]


def micron(point, dbu):
    """A point in database units as (x, y) in um."""
    return (point.x * dbu, point.y * dbu)


def inner_point(polygon):
    """A point strictly inside a polygon, for probing its net."""
    centre = polygon.bbox().center()
    if polygon.inside(centre) and not polygon_on_edge(polygon, centre):
        return centre
    for piece in polygon.decompose_trapezoids():
        centre = piece.bbox().center()
        if polygon.inside(centre) and not polygon_on_edge(polygon, centre):
            return centre
    raise CheckError(f"no inner point in polygon {polygon}")


def polygon_on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def read_gds(path):
    """Read a GDS file; return its Layout or raise CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise CheckError(f"GDS {path} cannot be read: {reason}") from error
    return layout


def unknown_layers(layout, cell):
    """A Failure for each layer under cell that the checker does not know."""
    failures = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in KNOWN:
            continue
        shapes = layout.begin_shapes(cell, index)
        if shapes.at_end():
            continue
        box = shapes.shape().bbox().transformed(shapes.trans())
        failures.append(Failure("unknown_layer", cell.name, micron(box.center(), layout.dbu),
                                f"layer {info.layer}/{info.datatype} is not a layer the checker knows"))
    return failures


class CellView:
    """One cell flattened with its own labels only, and its nets traced.

    Shapes of child cells are kept and labels of child cells are dropped,
    so every net is named by the labels of this cell alone. own holds the
    cell's own shapes, without its children.
    """

    def __init__(self, layout, cell):
        self.name = cell.name
        self.dbu = layout.dbu
        self.flat = db.Layout()
        self.flat.dbu = layout.dbu
        top = self.flat.create_cell(cell.name)
        self.own = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            target = self.flat.layer(info.layer, info.datatype)

            # Copy the tree's shapes flat, and only the cell's own texts
            shapes = layout.begin_shapes(cell, index)
            shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
            top.shapes(target).insert(shapes)
            top.shapes(target).insert(cell.shapes(index), db.Shapes.STexts)
            self.own[(info.layer, info.datatype)] = db.Region(cell.shapes(index))
        self.top = top
        self.regions = {name: self._region(spec) for name, spec in DRAWN.items()}
        self.regions["gate"] = self.regions["poly"] & self.regions["diff"]
        self.regions["sd"] = self.regions["diff"] - self.regions["poly"]
        self.regions["body"] = self.regions["poly"] & self.regions["poly_resistor"]
        self.regions["head"] = self.regions["poly"] - self.regions["poly_resistor"]
        self._extract()

    def _region(self, spec):
        index = self.flat.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def own_region(self, name):
        return self.own.get(DRAWN[name], db.Region()).merged()

    def _extract(self):
        """Trace the conductors through the cuts and name nets by labels."""
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, self.top, []))
        layers = {name: self.l2n.make_polygon_layer(self.flat.layer(*DRAWN[name]))
                  for name in ("diff",) + CONDUCTORS[1:] + tuple(cut for cut, _lows, _high in CUTS)}

        # Split the diffusion at the gates, so that source and drain stay apart
        layers["sd"] = layers["diff"] - layers["poly"]
        self.l2n.register(layers["sd"], "sd")

        # Split the poly at the resistor bodies, so that a unit's two heads stay apart
        marker = self.l2n.make_polygon_layer(self.flat.layer(*DRAWN["poly_resistor"]))
        layers["poly"] = layers["poly"] - marker
        self.l2n.register(layers["poly"], "poly_conductor")

        # Keep metal 3 under a MiM top plate off via3, so that it holds only the bottom plate
        layers["met3_free"] = layers["met3"] - layers["capm"]
        self.l2n.register(layers["met3_free"], "met3_free")
        for name in CONDUCTORS:
            self.l2n.connect(layers[name])
        self.l2n.connect(layers["met3"], layers["met3_free"])
        for cut, lows, high in CUTS:
            self.l2n.connect(layers[cut])
            self.l2n.connect(layers[cut], layers[high])
            for low in lows:
                self.l2n.connect(layers[low], layers[cut])

        # Name nets by the cell's own labels
        self.names = set()
        for conductor, spec in LABELS.items():
            text = self.l2n.make_text_layer(self.flat.layer(*spec), f"{conductor}_label")
            self.l2n.connect(layers[conductor], text)
            index = self.flat.find_layer(*spec)
            self.names |= {shape.text.string for shape in self.top.shapes(index).each(db.Shapes.STexts)}
        self.l2n.extract_netlist()
        self.layers = layers
        self._extract_metal()

    def _extract_metal(self):
        """Trace the metals through their vias alone and name their nets by the metal labels."""
        self.metal_l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, self.top, []))
        layers = {name: self.metal_l2n.make_polygon_layer(self.flat.layer(*DRAWN[name]))
                  for name in METALS + ("capm",) + tuple(cut for cut, _low, _high in METAL_CUTS)}

        # Keep metal 3 under a MiM top plate off via3, as in the full tracing
        layers["met3_free"] = layers["met3"] - layers["capm"]
        self.metal_l2n.register(layers["met3_free"], "met3_free")
        for name in METALS:
            self.metal_l2n.connect(layers[name])
        self.metal_l2n.connect(layers["met3"], layers["met3_free"])
        for cut, low, high in METAL_CUTS:
            self.metal_l2n.connect(layers[cut])
            self.metal_l2n.connect(layers[low], layers[cut])
            self.metal_l2n.connect(layers[cut], layers[high])
        for conductor in METALS:
            text = self.metal_l2n.make_text_layer(self.flat.layer(*LABELS[conductor]), f"{conductor}_label")
            self.metal_l2n.connect(layers[conductor], text)
        self.metal_l2n.extract_netlist()
        self.metal_layers = layers

    def labels(self):
        """The names of the cell's own labels."""
        return set(self.names)

    def net(self, layer, polygon):
        """The net of a conductor polygon, or None."""
        return self.l2n.probe_net(self.layers[layer], inner_point(polygon))

    def metal_net(self, layer, polygon):
        """The net of a metal polygon traced through metal and vias alone, or None."""
        return self.metal_l2n.probe_net(self.metal_layers[layer], inner_point(polygon))

    def net_name(self, net):
        """A net's label, '' for a net of no label; several labels are joined by commas."""
        return net.name if net is not None else ""

    def terminal_names(self, nets):
        """Names of a device's terminal nets, and the labels of one that carries two, or ''.

        A net of no label is named by its cluster, so that it never equals a port.
        """
        labels = [self.net_name(net) for net in nets]
        shorted = [label for label in labels if "," in label]
        if shorted:
            return None, shorted[0]
        return [label or f"${net.cluster_id}" for label, net in zip(labels, nets)], ""

    def place(self, box):
        """The centre of a box in um."""
        return micron(box.center(), self.dbu)


def tap_nets(view):
    """The labelled nets of the n-taps inside each n-well, and of the p-taps outside every n-well."""
    wells = list(view.regions["nwell"].each())
    ntaps = view.regions["tap"] & view.regions["nsdm"]
    ptaps = (view.regions["tap"] & view.regions["psdm"]) - view.regions["nwell"]
    well_nets = []
    for well in wells:
        inside = ntaps & db.Region(well)
        well_nets.append({view.net_name(view.net("tap", piece)) for piece in inside.each()} - {""})
    substrate = {view.net_name(view.net("tap", piece)) for piece in ptaps.each()} - {""}
    return wells, well_nets, substrate


def body_net(region, wells, well_nets, substrate):
    """The one labelled body net of a device region, or '' where there is none or more than one."""
    for well, nets in zip(wells, well_nets):
        if not (region & db.Region(well)).is_empty():
            return next(iter(nets)) if len(nets) == 1 else ""
    return next(iter(substrate)) if len(substrate) == 1 else ""
