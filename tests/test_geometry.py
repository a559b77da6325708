"""Layout geometry: rectangles, rings and islands refuse what cannot be drawn."""

import pytest

from clarm.layout.guard_ring import RING_WIDTH, ring_sides
from clarm.layout.magic import LayoutError, Rect
from clarm.layout.mos import Island, bar_span, gate_x, island_width, via2_span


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


def overlap(first, second):
    """Area shared by two rectangles."""
    width = min(first.x1, second.x1) - max(first.x0, second.x0)
    height = min(first.y1, second.y1) - max(first.y0, second.y0)
    return max(width, 0) * max(height, 0)


def test_ring_sides_close_the_ring():
    # Check the sides share no area and stay out of the opening
    inner = Rect(0, 0, 1000, 600)
    sides = ring_sides(inner, RING_WIDTH)
    for index, side in enumerate(sides):
        assert overlap(side, inner) == 0
        for other in sides[index + 1:]:
            assert overlap(side, other) == 0

    # Compare their area with outer minus inner, so no gap is left
    area = sum(side.width * side.height for side in sides)
    outer = (1000 + 2 * RING_WIDTH) * (600 + 2 * RING_WIDTH)
    assert area == outer - 1000 * 600
    print(f"ring of width {RING_WIDTH} nm: {len(sides)} sides, no overlap, no gap")


def test_island_width_by_hand():
    # Add by hand: two ends of 60 + 170 + 65, three gates of 150, two gaps of 65 + 170 + 65
    length = 150
    assert island_width(1, length) == 2 * 295 + 3 * 150 + 2 * 300 == 1640
    assert gate_x(0, length) == 295
    assert gate_x(2, length) - gate_x(1, length) == 450


def test_island_refuses_three_gate_groups():
    with pytest.raises(LayoutError, match="3 gate groups"):
        Island(nets=["S", "D", "S", "D"], gates=["A", "B", "A"], devices=["1", "2", "3"])


def test_island_refuses_mismatched_nets():
    with pytest.raises(LayoutError, match="one more diffusion net"):
        Island(nets=["S", "D"], gates=["A", "A"], devices=["1", "1"])


def test_bar_of_one_finger_grows_to_hold_a_contact():
    # Grow 150 nm to 270 nm: evenly between two dummies
    left = gate_x(1, 150)
    assert bar_span(0, [0], 1, 150) == (left - 60, left + 150 + 60)

    # Grow 90 nm towards the dummy and 30 nm towards the other group, on either side
    assert bar_span(0, [0], 2, 150) == (left - 90, left + 150 + 30)
    right = gate_x(2, 150)
    assert bar_span(0, [1], 2, 150) == (right - 30, right + 150 + 90)
    print("one-finger bars grow to 270 nm within poly and li spacing")


def test_bar_of_several_fingers_keeps_its_edges():
    assert bar_span(1000, [0, 1], 2, 150) == (1000 + gate_x(1, 150), 1000 + gate_x(2, 150) + 150)


def test_bar_between_two_groups_cannot_grow_enough():
    # A one-finger group with groups on both sides has 35 nm of room each side
    with pytest.raises(LayoutError, match="cannot grow"):
        bar_span(0, [1], 3, 150)


def test_via2_fills_a_bus_inside_the_metal3_surround():
    assert via2_span((0, 400)) == (25, 375)
    with pytest.raises(LayoutError, match="holds no via 2"):
        via2_span((0, 320))
