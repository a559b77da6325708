"""Cross-coupled switching quad."""

from clarm.layout.assemble import assemble
from clarm.layout.mos import GATE_BUS_HEIGHT, Bus, Island, draw_row

PORTS = ["LO_N", "LO_P", "OUT_N", "OUT_P", "TAIL_N", "TAIL_P", "VSS"]

# Device, gate, drain of each switch; the pair's tail is its source
PAIR_1 = (("M1", "LO_P", "OUT_P"), ("M2", "LO_N", "OUT_N"), "TAIL_P")
PAIR_2 = (("M3", "LO_N", "OUT_P"), ("M4", "LO_P", "OUT_N"), "TAIL_N")


def pair_island(pair, fingers, mirrored):
    """One island of a switch pair, the first device left of the shared tail."""
    first, second, tail = pair
    if mirrored:
        first, second = second, first
    nets = []
    for index in range(fingers + 1):
        nets.append(tail if (fingers - index) % 2 == 0 else first[2])
    for index in range(1, fingers + 1):
        nets.append(tail if index % 2 == 0 else second[2])
    gates = [first[1]] * fingers + [second[1]] * fingers
    devices = [first[0]] * fingers + [second[0]] * fingers
    return Island(nets=nets, gates=gates, devices=devices, gate_sides=["outer", "outer"])


def switch_quad(name, width, length, fingers):
    """Draw the quad; fingers counts one device's fingers in one island.

    Switch pair 1 (M1 on LO_P, M2 on LO_N) shares TAIL_P and switch pair 2
    (M3 on LO_N, M4 on LO_P) shares TAIL_N. The rows hold the pairs A (pair 1)
    and B (pair 2) as A B B A over B A A B, and the right half of each row is
    the mirror image of the left, so every device has its centroid at the
    array's centre. Outputs meet their buses between the rows, tails and LO
    nets beyond them with a VSS shield between, and each twin swaps its slot
    with its partner from one row to the other. The LO trunks stand on the
    left, away from the output and tail trunks on the right.
    """
    a, a_mirror = pair_island(PAIR_1, fingers, False), pair_island(PAIR_1, fingers, True)
    b, b_mirror = pair_island(PAIR_2, fingers, False), pair_island(PAIR_2, fingers, True)
    lower = draw_row(name, [b, a, a_mirror, b_mirror],
                     [Bus("OUT_P"), Bus("OUT_N")],
                     [Bus("TAIL_P", GATE_BUS_HEIGHT), Bus("TAIL_N", GATE_BUS_HEIGHT), Bus("VSS"),
                      Bus("LO_P", GATE_BUS_HEIGHT), Bus("LO_N", GATE_BUS_HEIGHT)], width, length)
    upper = draw_row(name, [a, b, b_mirror, a_mirror],
                     [Bus("OUT_N"), Bus("OUT_P")],
                     [Bus("TAIL_N", GATE_BUS_HEIGHT), Bus("TAIL_P", GATE_BUS_HEIGHT), Bus("VSS"),
                      Bus("LO_N", GATE_BUS_HEIGHT), Bus("LO_P", GATE_BUS_HEIGHT)], width, length)
    return assemble(name, [lower, upper], left=["LO_P", "LO_N"], right=["OUT_P", "OUT_N", "TAIL_P", "TAIL_N"])
