"""Bias block layout.

The block's cell places the primitives of the PTAT core and its outputs and
the cells of its own transistors, each in its own p-tap ring, in two rows
about a routing channel, inside one outer p-tap ring on VSS. Every net
between cells has one metal 3 track in the channel. Each port of a cell
reaches its net's track on a metal 4 column that leaves the cell's bus
through a via 3, and every column stands at its own x, so no two columns
meet. Metal 1 rails along both rows join the cells' rings to the outer ring.
"""

from dataclasses import dataclass

from clarm.layout import rules as r
from clarm.layout.assemble import tie_shield
from clarm.layout.bias_devices import cells as device_cells
from clarm.layout.primitives import generate
from clarm.layout.guard_ring import RING_WIDTH, draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect

NAME = "bias"

# Cells of each row from left to right; the lower row's tops and the upper
# row's bottoms face the channel
ROW_BELOW = ("bias_outputs", "bias_taps", "bias_sinks", "bias_gate_diode", "bias_start", "bias_start_pull")
ROW_ABOVE = ("bias_sources", "bias_lift", "bias_resistor", "bias_pnp", "bias_amplifier", "bias_load", "bias_mirrors",
             "bias_compensation")

# Net of the block that each cell port joins, by the port's label and layer
WIRING = {
    "bias_sources": {("G", "metal3"): "G", ("GC", "metal3"): "VSS", ("REF", "metal3"): "SA",
                     ("OUT1", "metal3"): "SB", ("OUT2", "metal3"): "NA", ("VDD", "metal3"): "VDD"},
    "bias_outputs": {("G", "metal3"): "G", ("GC", "metal3"): "VSS", ("REF", "metal3"): "IB_SINKS",
                     ("OUT1", "metal3"): "IB_INPUT", ("OUT2", "metal3"): "NREF", ("VDD", "metal3"): "VDD"},
    "bias_taps": {("G", "metal3"): "G", ("DREF", "metal3"): "IB_SWITCH", ("D1", "metal3"): "IB_NODE",
                  ("VDD", "metal3"): "VDD"},
    "bias_sinks": {("G", "metal3"): "NREF", ("DREF", "metal3"): "NREF", ("D1", "metal3"): "IB_QUASI",
                   ("D2", "metal3"): "IB_SOURCES", ("VSS", "metal3"): "VSS"},
    "bias_lift": {("R1_A", "metal3"): "SA", ("R1_B", "metal3"): "EA", ("R2_A", "metal3"): "SB",
                  ("R2_B", "metal3"): "RB"},
    "bias_pnp": {("E8", "metal3"): "E8"},
    "bias_resistor": {("R1_A", "metal3"): "RB", ("R1_B", "metal3"): "E8", ("R2_A", "metal3"): "VSS",
                      ("R2_B", "metal3"): "VSS"},
    "bias_amplifier": {("SB", "metal3"): "SB", ("SA", "metal3"): "SA", ("X", "metal3"): "X",
                       ("Y", "metal3"): "Y", ("T", "metal3"): "T"},
    "bias_load": {("X", "metal3"): "X", ("Y", "metal3"): "Y", ("Z", "metal3"): "Z", ("VDD", "metal3"): "VDD"},
    "bias_mirrors": {("NA", "metal3"): "NA", ("T", "metal3"): "T", ("Z", "metal3"): "Z", ("G", "metal3"): "G",
                     ("SU", "metal3"): "SU", ("VSS", "metal3"): "VSS"},
    "bias_gate_diode": {("G", "metal3"): "G", ("VDD", "metal3"): "VDD"},
    "bias_start_pull": {("SU", "metal3"): "SU", ("VSS", "metal3"): "VSS", ("VDD", "metal3"): "VDD"},
    "bias_start": {("G", "metal3"): "G", ("SU", "metal3"): "SU", ("VSS", "metal3"): "VSS"},
    "bias_compensation": {("Y", "metal4"): "Y", ("VDD", "metal3"): "VDD"},
}

# Ports of the block in the template's order
PORTS = ("VDD", "VSS", "IB_SINKS", "IB_SOURCES", "IB_INPUT", "IB_NODE", "IB_QUASI", "IB_SWITCH")

# Stack the tracks from the lower row upwards
TRACKS = ("IB_SWITCH", "IB_SINKS", "IB_INPUT", "IB_NODE", "VDD", "IB_SOURCES", "IB_QUASI", "NREF", "G",
          "VSS", "SU", "NA", "T", "Z", "X", "Y", "SB", "SA", "RB", "EA", "E8")

# Widen the supplies, which carry the whole block's current
POWER = ("VDD", "VSS")
TRACK_WIDTH = 600
POWER_TRACK_WIDTH = 2000
TRACK_SPACE = 600
COLUMN_WIDTH = 600
POWER_COLUMN_WIDTH = 1200
COLUMN_SPACE = 600

# Draw via 3 as Magic does, cut and metal 3 surround together
VIA3 = 320

# Keep columns 1 um inside their cell's ring, clear of the shield ties
COLUMN_MARGIN = 1000

# Space the cells, the rails and the channel
CELL_GAP = 3000
RAIL_WIDTH = 1000
CHANNEL_MARGIN = 1000
RING_MARGIN = 1500
LABEL_LENGTH = 1000

# Lift E1 of the PNP array over its top ring and to the right, so that its
# column stands clear of E8's, which leaves the array's bottom below it
E1_RISE = 800
E1_HEIGHT = 1000
E1_REACH = 4000


@dataclass
class Pin:
    """One cell port to wire: its net, the box it lands on, the x range of its column and its side."""

    net: str
    layer: str
    box: Rect
    low: int
    high: int
    upwards: bool
    cell: str
    x: int = 0

    @property
    def width(self):
        return POWER_COLUMN_WIDTH if self.net in POWER else COLUMN_WIDTH


def label_box(layout, net, layer):
    """The largest shape of a layer under a cell's label of net."""
    found = [label.rect for label in layout.labels if label.net == net and label.layer == layer]
    if len(found) != 1:
        raise LayoutError(f"cell {layout.name}: {len(found)} labels {net} on {layer}, one expected")
    mark = found[0]
    under = [rect for shape, rect in layout.shapes if shape == layer and rect.x0 <= mark.x0 and rect.x1 >= mark.x1
             and rect.y0 <= mark.y0 and rect.y1 >= mark.y1]
    if not under:
        raise LayoutError(f"cell {layout.name}: label {net} on {layer} lies on no {layer} shape")
    return max(under, key=lambda rect: (rect.width * rect.height, rect.x0, rect.y0))


def moved(rect, x, y):
    return Rect(rect.x0 + x, rect.y0 + y, rect.x1 + x, rect.y1 + y)


def sublayouts(sizing):
    """Every cell of the block by name, the primitives from their entries and the block's own devices."""
    found = {name: generate(name, sizes) for name, sizes in sizing["cells"].items()}
    found.update(device_cells(sizing["devices"]))
    placed = set(ROW_BELOW) | set(ROW_ABOVE)
    if set(found) != placed:
        missing = sorted(placed - set(found)) or sorted(set(found) - placed)
        raise LayoutError(f"block {NAME}: cell {missing[0]} is not both built and placed")
    return found


def assign_columns(pins):
    """Give every pin a column x inside its range, each column clear of all others.

    Pins are taken by the right end of their range, and each goes to the
    leftmost place that keeps metal 4 spacing from every column placed.
    """
    placed = []
    for pin in sorted(pins, key=lambda pin: (pin.high, pin.low, pin.cell, pin.net)):
        def clear(x):
            return all(abs(x - other.x) >= (pin.width + other.width) // 2 + COLUMN_SPACE for other in placed)
        candidates = [pin.low] + [other.x + (pin.width + other.width) // 2 + COLUMN_SPACE for other in placed]
        candidates = sorted(-(-value // (2 * r.GRID)) * (2 * r.GRID) for value in candidates if value >= pin.low)
        chosen = next((x for x in candidates if x <= pin.high and clear(x)), None)
        if chosen is None:
            raise LayoutError(f"block {NAME}: no free column for {pin.net} of {pin.cell} between {pin.low} and {pin.high}")
        pin.x = chosen
        placed.append(pin)
    return placed


def bias_block(sizing):
    """Return (subcells by name, the block's Layout) from the bias sizing file's mapping."""
    cells = sublayouts(sizing)
    boxes = {name: cells[name].bbox() for name in cells}
    layout = Layout(NAME)

    # Place the lower row with its tops on y = 0, and the upper row above the channel
    offsets = {}
    x = 0
    for name in ROW_BELOW:
        offsets[name] = (x - boxes[name].x0, -boxes[name].y1)
        x += boxes[name].width + CELL_GAP
    widths = {net: POWER_TRACK_WIDTH if net in POWER else TRACK_WIDTH for net in TRACKS}
    channel = RAIL_WIDTH - RING_WIDTH + CHANNEL_MARGIN
    track_y = {}
    for net in TRACKS:
        track_y[net] = (channel, channel + widths[net])
        channel += widths[net] + TRACK_SPACE
    channel += CHANNEL_MARGIN - TRACK_SPACE + RAIL_WIDTH - RING_WIDTH
    x = 0
    for name in ROW_ABOVE:
        offsets[name] = (x - boxes[name].x0, channel - boxes[name].y0)
        x += boxes[name].width + CELL_GAP
    placed = {name: moved(boxes[name], *offsets[name]) for name in cells}
    for name in ROW_BELOW + ROW_ABOVE:
        layout.place(name, *offsets[name])

    # Collect the pins of every cell, in the block's coordinates
    pins = []
    for name in ROW_BELOW + ROW_ABOVE:
        upwards = name in ROW_BELOW
        inside = placed[name]
        for (label, layer), net in sorted(WIRING[name].items()):
            box = moved(label_box(cells[name], label, layer), *offsets[name])
            half = (POWER_COLUMN_WIDTH if net in POWER else COLUMN_WIDTH) // 2
            low = max(box.x0, inside.x0 + COLUMN_MARGIN) + half
            high = min(box.x1, inside.x1 - COLUMN_MARGIN) - half
            pins.append(Pin(net, layer, box, low, high, upwards, name))

    # Lift E1 over the PNP array's top ring and to the right of its trunk
    trunk = moved(label_box(cells["bias_pnp"], "E1", "metal3"), *offsets["bias_pnp"])
    top = placed["bias_pnp"].y1
    layout.paint("metal3", Rect(trunk.x0, trunk.y0, trunk.x1, top + E1_RISE + E1_HEIGHT))
    lift = layout.paint("metal3", Rect(trunk.x0, top + E1_RISE, trunk.x1 + E1_REACH, top + E1_RISE + E1_HEIGHT))
    half = COLUMN_WIDTH // 2
    pins.append(Pin("EA", "metal3", lift, trunk.x1 + COLUMN_SPACE + half, lift.x1 - half, False, "bias_pnp"))

    # Tie the array's base B to its own ring on metal 2
    plate = moved(label_box(cells["bias_pnp"], "B", "metal2"), *offsets["bias_pnp"])
    ring_side = placed["bias_pnp"].x0
    middle = (plate.y0 + plate.y1) // 2
    strap = layout.paint("metal2", Rect(ring_side, middle - LABEL_LENGTH // 2, plate.x1, middle + LABEL_LENGTH // 2))
    centre = ring_side + RING_WIDTH // 2
    layout.paint("via1", Rect(centre - r.VIA1_DRAWN // 2, strap.y0 + 100, centre + r.VIA1_DRAWN // 2, strap.y1 - 100))

    # Place the columns and check that every net has a track
    assign_columns(pins)
    nets = {pin.net for pin in pins}
    if nets - set(TRACKS):
        raise LayoutError(f"block {NAME}: net {sorted(nets - set(TRACKS))[0]} has no track")
    ring = Rect(min(box.x0 for box in placed.values()) - RING_MARGIN,
                min(box.y0 for box in placed.values()) - RING_MARGIN,
                max(box.x1 for box in placed.values()) + RING_MARGIN,
                max([box.y1 for box in placed.values()] + [lift.y1]) + RING_MARGIN)

    # Run each pin's column from its bus to its track, with a via 3 at each end
    for pin in pins:
        track = track_y[pin.net]
        middle_track = (track[0] + track[1]) // 2
        start = (pin.box.y0 + pin.box.y1) // 2 // r.GRID * r.GRID
        half = pin.width // 2
        layout.paint("metal4", Rect(pin.x - half, min(start, middle_track) - VIA3, pin.x + half,
                                    max(start, middle_track) + VIA3))
        ends = [middle_track] if pin.layer == "metal4" else [start, middle_track]
        for y in ends:
            layout.paint("via3", Rect(pin.x - VIA3 // 2, y - VIA3 // 2, pin.x + VIA3 // 2, y + VIA3 // 2))

    # Draw each track over its columns, VSS across the ring to its ties
    for net in TRACKS:
        columns = [pin.x for pin in pins if pin.net == net]
        if not columns:
            raise LayoutError(f"block {NAME}: net {net} has a track and no pin")
        y0, y1 = track_y[net]
        if net == "VSS":
            layout.paint("metal3", Rect(ring.x0 - RING_WIDTH, y0, ring.x1 + RING_WIDTH, y1))
            tie_shield(layout, ring, y0, y1)
        else:
            reach = max(COLUMN_WIDTH, POWER_COLUMN_WIDTH if net in POWER else 0)
            layout.paint("metal3", Rect(min(columns) - reach, y0, max(columns) + reach, y1))

    # Join the rings of each row to the outer ring on metal 1 rails
    below = min(box.y1 for name, box in placed.items() if name in ROW_BELOW)
    above = min(box.y0 for name, box in placed.items() if name in ROW_ABOVE)
    for name in ROW_BELOW:
        if placed[name].y1 != below:
            raise LayoutError(f"block {NAME}: cell {name} does not reach the lower rail")
    for name in ROW_ABOVE:
        if placed[name].y0 != above:
            raise LayoutError(f"block {NAME}: cell {name} does not reach the upper rail")
    layout.paint("metal1", Rect(ring.x0 - RING_WIDTH, below - RING_WIDTH, ring.x1 + RING_WIDTH,
                                below - RING_WIDTH + RAIL_WIDTH))
    layout.paint("metal1", Rect(ring.x0 - RING_WIDTH, above + RING_WIDTH - RAIL_WIDTH, ring.x1 + RING_WIDTH,
                                above + RING_WIDTH))

    # Close the outer ring, and label every port in the template's order
    draw_ring(layout, ring, label=False)
    for net in PORTS:
        if net == "VSS":
            layout.label(net, "metal1", Rect(ring.x0, ring.y0 - RING_WIDTH, ring.x0 + LABEL_LENGTH, ring.y0))
            continue
        y0, y1 = track_y[net]
        start = min(pin.x for pin in pins if pin.net == net) - COLUMN_WIDTH
        layout.label(net, "metal3", Rect(start, y0, start + LABEL_LENGTH // 2, y1))
    return cells, layout
