"""Cascoded current mirrors."""

from clarm.layout.assemble import assemble
from clarm.layout.magic import LayoutError
from clarm.layout.mos import GATE_BUS_HEIGHT, Bus, Island, centre_rows, draw_row

SOURCES = {"n": "VSS", "p": "VDD"}

# Make the source bus tall, since it carries the whole mirror's current and
# its drop along the row differs between devices of few and many units
SOURCE_BUS = 4000


def device_names(ratios):
    """Reference first, then the outputs in sizing order."""
    return ["REF"] + [f"OUT{index}" for index in range(1, len(ratios) + 1)]


def mirror_drain(device):
    """The mirror device's drain, which is its cascode's source."""
    return "DREF" if device == "REF" else "D" + device[3:]


def ports(polarity, ratios):
    """Port names of a mirror cell, in the order of its template."""
    devices = device_names(ratios)
    names = [mirror_drain(device) for device in devices] + ["G", "GC"] + devices + ["VSS"]
    return names + (["VDD"] if polarity == "p" else [])


def unit_counts(fingers, ratios):
    """Units of two fingers of each device, reference first."""
    return [fingers // 2 * ratio for ratio in [1] + list(ratios)]


def interleave(counts):
    """A symmetric order of two-finger units in which every device has its centroid at the middle.

    The first half spreads each device's half count evenly, the second half
    mirrors it, and the one device with an odd count takes the middle.
    """
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"unit counts {counts} have more than one odd count, so no row order is symmetric")
    halves = [count // 2 for count in counts]
    total = sum(halves)
    order = []
    placed = [0] * len(counts)
    for step in range(total):
        # Take the device furthest behind its even share
        lag = [(step + 1) * half / total - done if done < half else float("-inf")
               for half, done in zip(halves, placed)]
        chosen = max(range(len(counts)), key=lambda index: (lag[index], -index))
        order.append(chosen)
        placed[chosen] += 1
    return order + odd + order[::-1]


def mirror_island(devices, counts, source):
    """One island of all mirror devices, every source stripe shared by two fingers.

    The island starts and ends with a single reference finger on a DREF
    stripe, and between them units of two fingers around each drain follow
    in a symmetric order. So every source stripe carries two fingers' current
    and every finger sees the same source resistance.
    """
    middle = interleave([counts[0] - 1] + counts[1:])
    nets = [mirror_drain(devices[0]), source]
    fingers = [devices[0]]
    for index in middle:
        nets += [mirror_drain(devices[index]), source]
        fingers += [devices[index]] * 2
    nets.append(mirror_drain(devices[0]))
    fingers.append(devices[0])
    return Island(nets=nets, gates=["G"] * len(fingers), devices=fingers)


def cascode_island(device, fingers, end):
    """One island of a cascode: fingers between its source and its drain, the output."""
    source = mirror_drain(device)
    nets = [source if index % 2 == 0 else device for index in range(fingers + 1)]
    if end == "right":
        nets.reverse()
    return Island(nets=nets, gates=["GC"] * fingers, devices=[device] * fingers, gate_ends=[[end]])


def cascode_mirror(name, polarity, width, length, fingers, ratios):
    """Draw a cascoded mirror; sizes in nanometres.

    The mirror devices share one island on the lower row, interleaved in a
    symmetric order, with every source stripe shared by two fingers. Each cascode
    has two islands on the upper row, placed as mirror images about the
    middle, so every group has its centroid at the cell's middle line. The
    mirror drains DREF and D1 to D3 meet their buses between the rows and
    are joined by trunks on the right. The narrower row is moved to share
    the wider one's middle. The source bus, VSS of an nfet mirror or VDD of
    a pfet mirror, is tied to the ring at both ends and labelled in its
    middle, where the block feeds it.
    """
    if polarity not in SOURCES:
        raise LayoutError(f"cell {name}: polarity {polarity!r} is neither n nor p")
    devices = device_names(ratios)
    counts = unit_counts(fingers, ratios)
    source = SOURCES[polarity]
    drains = [mirror_drain(device) for device in devices]

    # Draw the mirror row with its drains facing the cascodes
    mirror = draw_row(name, [mirror_island(devices, counts, source)],
                      [Bus(drain) for drain in drains],
                      [Bus(source, SOURCE_BUS), Bus("G", GATE_BUS_HEIGHT)],
                      width, length, polarity)

    # Draw the cascode row, each device's islands mirrored about the middle
    left = [cascode_island(device, count, "left") for device, count in zip(devices, counts)]
    right = [cascode_island(device, count, "right") for device, count in zip(devices, counts)]
    cascodes = draw_row(name, left + right[::-1],
                        [Bus(drain) for drain in drains],
                        [Bus(device) for device in devices] + [Bus("GC", GATE_BUS_HEIGHT)],
                        width, length, polarity)
    centre_rows([mirror, cascodes])
    return assemble(name, [mirror, cascodes], right=drains, polarity=polarity)
