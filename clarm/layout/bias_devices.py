"""Cells of the bias block's own transistors and its compensation capacitor."""

from dataclasses import dataclass

from clarm.layout import rules as r
from clarm.layout.assemble import assemble
from clarm.layout.guard_ring import draw_ring
from clarm.layout.magic import Layout, LayoutError, Rect
from clarm.layout.mos import Bus, Island, draw_row


@dataclass(frozen=True)
class Device:
    """One transistor of the bias template: its instance, sizing key and nets."""

    instance: str
    key: str
    gate: str
    source: str
    drain: str


@dataclass(frozen=True)
class Cell:
    """One cell of bias transistors of one size: matched pairs in A B B A islands, then single islands.

    inner and outer name the buses above and below the row, nearest first,
    and each gate's bus is found on whichever side holds it.
    """

    name: str
    polarity: str
    threshold: str
    key: str
    pairs: tuple
    singles: tuple
    inner: tuple
    outer: tuple


# Transistors of the bias template, by instance
AMPLIFIER_A = Device("AMPLIFIER_A", "input_pair", "SB", "T", "X")
AMPLIFIER_B = Device("AMPLIFIER_B", "input_pair", "SA", "T", "Y")
LOAD_A = Device("LOAD_A", "load", "X", "VDD", "X")
LOAD_B = Device("LOAD_B", "load", "X", "VDD", "Y")
STAGE = Device("STAGE", "stage", "Y", "VDD", "Z")
TAIL_DIODE = Device("TAIL_DIODE", "tail", "NA", "VSS", "NA")
TAIL = Device("TAIL", "tail", "NA", "VSS", "T")
STAGE_DIODE = Device("STAGE_DIODE", "stage_mirror", "Z", "VSS", "Z")
DRIVE = Device("DRIVE", "stage_mirror", "Z", "VSS", "G")
START_SENSE = Device("START_SENSE", "start_sense", "NA", "VSS", "SU")
GATE_DIODE = Device("GATE_DIODE", "gate_diode", "G", "VDD", "G")
START_PULL = Device("START_PULL", "start_pull", "VSS", "VDD", "SU")
START = Device("START", "start", "SU", "VSS", "G")

# Cells of one polarity, threshold and finger size each
CELLS = (
    Cell("bias_amplifier", "n", "low", "input_pair", ((AMPLIFIER_A, AMPLIFIER_B),), (),
         ("X", "Y", "T"), ("SB", "SA")),
    Cell("bias_load", "p", "low", "load", ((LOAD_A, LOAD_B),), (STAGE,),
         ("X", "Y", "Z"), ("VDD",)),
    Cell("bias_mirrors", "n", "standard", "tail", ((TAIL_DIODE, TAIL), (STAGE_DIODE, DRIVE)), (START_SENSE,),
         ("NA", "T", "Z", "G", "SU"), ("VSS",)),
    Cell("bias_gate_diode", "p", "standard", "gate_diode", (), (GATE_DIODE,), ("G",), ("VDD",)),
    Cell("bias_start_pull", "p", "standard", "start_pull", (), (START_PULL,), ("SU", "VSS"), ("VDD",)),
    Cell("bias_start", "n", "standard", "start", (), (START,), ("G", "SU"), ("VSS",)),
)

# Name the compensation capacitor's cell and nets
COMPENSATION_CELL = "bias_compensation"
COMPENSATION_TOP = "Y"
COMPENSATION_BOTTOM = "VDD"

# Draw the compensation MiM as the kit's device generator does: capm over a
# metal 3 plate that surrounds it by 200 nm, one contact inset 200 nm, and
# metal 4 over the contact
MIM_SURROUND = 200
MIM_CONTACT_INSET = 200
MIM_TOP_INSET = 195

# Take the bottom plate out on a metal 3 tab beside the capm, and keep the
# ring 1 um from the plate
MIM_TAB = 2000
MIM_RING_GAP = 1000
LABEL_LENGTH = 1000


def islands(device, fingers, islands_per_device, side, end):
    """The islands of one device: source and drain alternate between its fingers."""
    nets = [device.source if index % 2 == 0 else device.drain for index in range(fingers + 1)]
    if islands_per_device == 1:
        return Island(nets=nets, gates=[device.gate] * fingers, devices=[device.instance] * fingers,
                      gate_sides=[side])
    return Island(nets=nets, gates=[device.gate] * fingers, devices=[device.instance] * fingers,
                  gate_sides=[side], gate_ends=[[end]], dummy_sides=("inner", "outer"))


def gate_side(cell, net):
    """The side of the row whose bus list holds a gate's net."""
    if net in cell.inner:
        return "inner"
    if net in cell.outer:
        return "outer"
    raise LayoutError(f"cell {cell.name}: gate net {net} has no bus")


def plan(devices, device):
    """Fingers per island and islands of one device from the sizing file's devices entry."""
    entry = devices[device.key]
    return entry["fingers"], entry["islands"]


def device_cell(cell, devices):
    """Draw one cell of bias transistors from the sizing file's devices; sizes there in um."""
    entry = devices[cell.key]
    width = round(entry["finger_width"] * 1000)
    length = round(entry["length"] * 1000)
    row = []

    # Place each pair as A B B A, each island's gate connector on its outer end
    for first, second in cell.pairs:
        fingers, count = plan(devices, first)
        if count != 2 or plan(devices, second) != (fingers, 2):
            raise LayoutError(f"cell {cell.name}: pair {first.instance} and {second.instance} need two islands each")
        row += [islands(first, fingers, 2, gate_side(cell, first.gate), "right"),
                islands(second, fingers, 2, gate_side(cell, second.gate), "left"),
                islands(second, fingers, 2, gate_side(cell, second.gate), "right"),
                islands(first, fingers, 2, gate_side(cell, first.gate), "left")]

    # Place each single in one island
    for single in cell.singles:
        fingers, count = plan(devices, single)
        if count != 1:
            raise LayoutError(f"cell {cell.name}: single {single.instance} needs one island")
        row.append(islands(single, fingers, 1, gate_side(cell, single.gate), None))

    # Check every device's size against its cell's fingers
    for device in [member for pair in cell.pairs for member in pair] + list(cell.singles):
        part = devices[device.key]
        if (part["finger_width"], part["length"]) != (entry["finger_width"], entry["length"]):
            raise LayoutError(f"cell {cell.name}: device {device.instance} has fingers of another size")
        if (part["model"].endswith("_lvt")) != (cell.threshold == "low"):
            raise LayoutError(f"cell {cell.name}: device {device.instance} is a {part['model']}")
    drawn = draw_row(cell.name, row, [Bus(net) for net in cell.inner], [Bus(net) for net in cell.outer],
                     width, length, cell.polarity, cell.threshold)
    return assemble(cell.name, [drawn], polarity=cell.polarity)


def compensation_cell(side):
    """Draw the compensation MiM of the given side in nm, in its own p-tap ring."""
    if side % (2 * r.GRID):
        raise LayoutError(f"compensation side {side} nm is not a multiple of {2 * r.GRID} nm")
    layout = Layout(COMPENSATION_CELL)
    plate = Rect(0, 0, side, side)

    # Paint the bottom plate with its tab, the capm and the top contact
    bottom = Rect(-MIM_SURROUND, -MIM_SURROUND, side + MIM_SURROUND, side + MIM_SURROUND)
    layout.paint("metal3", bottom)
    tab = layout.paint("metal3", Rect(bottom.x0 - MIM_TAB, bottom.y0, bottom.x0, bottom.y1))
    layout.paint("mimcap", plate)
    layout.paint("mimcc", Rect(MIM_CONTACT_INSET, MIM_CONTACT_INSET, side - MIM_CONTACT_INSET, side - MIM_CONTACT_INSET))
    top = layout.paint("metal4", Rect(MIM_TOP_INSET, MIM_TOP_INSET, side - MIM_TOP_INSET, side - MIM_TOP_INSET))

    # Label both plates in their middles
    middle = side // 2 // r.GRID * r.GRID
    layout.label(COMPENSATION_TOP, "metal4", Rect(middle - LABEL_LENGTH // 2, middle - LABEL_LENGTH // 2,
                                                  middle + LABEL_LENGTH // 2, middle + LABEL_LENGTH // 2))
    layout.label(COMPENSATION_BOTTOM, "metal3", Rect(tab.x0, middle - LABEL_LENGTH // 2,
                                                     tab.x1, middle + LABEL_LENGTH // 2))

    # Close the p-tap ring around the plates
    draw_ring(layout, Rect(tab.x0 - MIM_RING_GAP, bottom.y0 - MIM_RING_GAP,
                           bottom.x1 + MIM_RING_GAP, bottom.y1 + MIM_RING_GAP))
    return layout


def cells(devices):
    """Every cell of the bias's own devices by name, from the sizing file's devices."""
    found = {cell.name: device_cell(cell, devices) for cell in CELLS}
    found[COMPENSATION_CELL] = compensation_cell(round(devices["compensation"]["side"] * 1000))
    return found


def layout_declarations():
    """Matched groups and single devices of each cell, for the layout checker."""
    declared = {}
    for cell in CELLS:
        entry = {}
        if cell.pairs:
            entry["groups"] = {first.key: [{"gate": device.gate, "drain": device.drain} for device in (first, second)]
                               for first, second in cell.pairs}
        if cell.singles:
            entry["singles"] = {device.instance.lower(): {"gate": device.gate, "drain": device.drain}
                                for device in cell.singles}
        declared[cell.name] = entry
    declared[COMPENSATION_CELL] = {"singles": {"compensation": {"top": COMPENSATION_TOP,
                                                               "bottom": COMPENSATION_BOTTOM}}}
    return declared
