"""Cascoded current mirrors."""

from clarm.layout.assemble import assemble
from clarm.layout.magic import LayoutError
from clarm.layout.mos import GATE_BUS_HEIGHT, SOURCE_BUS_HEIGHT, Bus, Island, centre_rows, draw_row

SOURCES = {"n": "VSS", "p": "VDD"}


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
    """A symmetric order of units in which every device has its centroid at the middle.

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


def mirror_island(devices, order, source):
    """One island of all mirror devices: units of two fingers around each drain."""
    nets = [source]
    for index in order:
        nets += [mirror_drain(devices[index]), source]
    gates = ["G"] * (len(nets) - 1)
    return Island(nets=nets, gates=gates, devices=[devices[index] for index in order for _finger in (0, 1)])


def cascode_island(device, fingers, end):
    """One island of a cascode: fingers between its source and its drain, the output."""
    source = mirror_drain(device)
    nets = [source if index % 2 == 0 else device for index in range(fingers + 1)]
    if end == "right":
        nets.reverse()
    return Island(nets=nets, gates=["GC"] * fingers, devices=[device] * fingers, gate_ends=[[end]])


def cascode_mirror(name, polarity, width, length, fingers, ratios):
    """Draw a cascoded mirror; sizes in nanometres.

    The mirror devices share one island on the lower row, in units of two
    fingers around a drain, in a symmetric interleaved order. Each cascode
    has two islands on the upper row, placed as mirror images about the
    middle, so every group has its centroid at the cell's middle line. The
    mirror drains DREF and D1 to D3 meet their buses between the rows and
    are joined by trunks on the right. The narrower row is moved to share
    the wider one's middle. The source bus is tied to the ring:
    VSS of an nfet mirror, or VDD of a pfet mirror on its n-tap ring.
    """
    if polarity not in SOURCES:
        raise LayoutError(f"cell {name}: polarity {polarity!r} is neither n nor p")
    devices = device_names(ratios)
    counts = unit_counts(fingers, ratios)
    source = SOURCES[polarity]
    drains = [mirror_drain(device) for device in devices]

    # Draw the mirror row with its drains facing the cascodes
    mirror = draw_row(name, [mirror_island(devices, interleave(counts), source)],
                      [Bus(drain) for drain in drains],
                      [Bus(source, SOURCE_BUS_HEIGHT), Bus("G", GATE_BUS_HEIGHT)],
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
