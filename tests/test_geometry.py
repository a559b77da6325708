"""Layout geometry: rectangles, rings and islands refuse what cannot be drawn."""

import pytest

from clarm.layout.guard_ring import RING_WIDTH, ring_sides
from clarm.layout.magic import LayoutError, Rect
from clarm.layout.mos import Island, island_width, gate_x, END_LENGTH, SD_LENGTH


def test_rectangle_refuses_empty_and_off_grid():
    # Check each fault alone
    with pytest.raises(LayoutError, match="empty"):
        Rect(0, 0, 0, 10)
    with pytest.raises(LayoutError, match="empty"):
        Rect(0, 10, 10, 5)
    with pytest.raises(LayoutError, match="grid"):
        Rect(0, 0, 12, 10)
    print("rectangles: empty and off-grid boxes refused")


def test_mirror_about_a_line():
    # Mirror a box about y = 100 by hand
    assert Rect(0, 10, 20, 30).mirrored_y(100) == Rect(0, 170, 20, 190)


def test_ring_sides_close_the_ring():
    # Compare the sides' area with outer minus inner
    inner = Rect(0, 0, 1000, 600)
    sides = ring_sides(inner, RING_WIDTH)
    area = sum(side.width * side.height for side in sides)
    outer = (1000 + 2 * RING_WIDTH) * (600 + 2 * RING_WIDTH)
    assert area == outer - 1000 * 600
    print(f"ring of width {RING_WIDTH} nm: {len(sides)} sides, no overlap, no gap")


def test_island_width_by_hand():
    # Count two ends, three gates and two stripes between gates
    length = 150
    assert island_width(1, length) == 2 * END_LENGTH + 3 * length + 2 * SD_LENGTH
    assert gate_x(0, length) == END_LENGTH
    assert gate_x(2, length) - gate_x(1, length) == length + SD_LENGTH


def test_island_refuses_three_gate_groups():
    island = Island(nets=["S", "D", "S", "D"], gates=["A", "B", "A"], devices=["1", "2", "3"])
    with pytest.raises(LayoutError, match="3 gate groups"):
        island.groups()


def test_island_refuses_mismatched_nets():
    with pytest.raises(LayoutError, match="one more diffusion net"):
        Island(nets=["S", "D"], gates=["A", "A"], devices=["1", "1"])
