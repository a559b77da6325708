"""Cross-coupled switching quad.

Switch pair 1 (M1 on LO_P, M2 on LO_N) shares TAIL_P, switch pair 2 (M3 on
LO_N, M4 on LO_P) shares TAIL_N. An island holds both devices of one pair
around their shared tail. The two rows hold the pairs A (pair 1) and B
(pair 2) as A B B A over B A A B, and the right half of each row is the mirror
image of the left, so every device has its centroid at the array's centre.
"""

from clarm.layout.assemble import assemble
from clarm.layout.mos import Island, draw_row

PORTS = ["LO_N", "LO_P", "OUT_N", "OUT_P", "TAIL_N", "TAIL_P", "VSS"]

# Device, gate, drain of each switch; the pair's tail is its source
PAIR_1 = (("M1", "LO_P", "OUT_P"), ("M2", "LO_N", "OUT_N"), "TAIL_P")
PAIR_2 = (("M3", "LO_N", "OUT_P"), ("M4", "LO_P", "OUT_N"), "TAIL_N")


def pair_island(pair, fingers, mirrored):
    """One island of a switch pair, the first device left of the shared tail."""
    first, second, tail = pair
    if mirrored:
        first, second = second, first
    nets, gates, devices = [], [], []
    for index in range(fingers + 1):
        nets.append(tail if (fingers - index) % 2 == 0 else first[2])
    for index in range(1, fingers + 1):
        nets.append(tail if index % 2 == 0 else second[2])
    gates = [first[1]] * fingers + [second[1]] * fingers
    devices = [first[0]] * fingers + [second[0]] * fingers
    return Island(nets=nets, gates=gates, devices=devices)


def switch_quad(name, width, length, fingers):
    """Draw the quad; fingers counts one device's fingers in one island."""
    a, a_mirror = pair_island(PAIR_1, fingers, False), pair_island(PAIR_1, fingers, True)
    b, b_mirror = pair_island(PAIR_2, fingers, False), pair_island(PAIR_2, fingers, True)
    inner = ["OUT_P", "OUT_N", "LO_P", "LO_N"]
    outer = ["TAIL_P", "TAIL_N", "LO_P", "LO_N"]
    lower = draw_row(name, [b, a, a_mirror, b_mirror], inner, outer, width, length)
    upper = draw_row(name, [a, b, b_mirror, a_mirror], inner, outer, width, length)
    return assemble(name, [lower, upper])
