"""MiM arrays: unit pattern, drawn centroids, half-turn symmetry and the schematic."""

import re

import pytest

from clarm import sizing
from clarm.layout.magic import LayoutError
from clarm.layout.mim_array import mim_array, pattern, ports
from clarm.netlist.render import render
from conftest import SIZING

MIM_CELLS = {cell: sizes for cell, sizes in sizing.load(SIZING).items() if sizes["primitive"] == "mim_array"}


def draw(cell):
    sizes = MIM_CELLS[cell]
    return mim_array(cell, round(sizes["unit_side"] * 1000), sizes["array_side"], sizes["capacitors"])


def test_pattern_by_hand():
    # Write the smallest patterns out by hand, bottom row first
    assert pattern(4, 2) == [[0, 1, 1, 0], [1, 0, 0, 1], [0, 1, 1, 0], [1, 0, 0, 1]]
    assert pattern(4, 4) == [[0, 1, 1, 0], [3, 2, 2, 3], [2, 3, 3, 2], [1, 0, 0, 1]]
    print("unit patterns match the hand-written ones")


@pytest.mark.parametrize("side", [4, 8])
@pytest.mark.parametrize("capacitors", [2, 4])
def test_every_capacitor_shares_the_centroid(side, capacitors):
    # Average each capacitor's positions and compare with the array's middle
    rows = pattern(side, capacitors)
    middle = (side - 1) / 2
    for capacitor in range(capacitors):
        places = [(column, row) for row, owners in enumerate(rows) for column, owner in enumerate(owners)
                  if owner == capacitor]
        assert len(places) == side * side // capacitors
        assert sum(column for column, _row in places) / len(places) == middle
        assert sum(row for _column, row in places) / len(places) == middle

    # Check that each row holds one pair, half each
    for owners in rows:
        assert len(set(owners)) == 2 and owners.count(owners[0]) == side // 2


@pytest.mark.parametrize("side", [4, 8])
@pytest.mark.parametrize("capacitors", [2, 4])
def test_half_turn_swaps_each_pair(side, capacitors):
    # Turn the pattern half round and swap each capacitor with its partner
    rows = pattern(side, capacitors)
    turned = [[owner ^ 1 for owner in reversed(owners)] for owners in reversed(rows)]
    assert turned == rows


def capms(layout):
    return [rect for layer, rect in layout.shapes if layer == "mimcap"]


@pytest.mark.parametrize("cell", sorted(MIM_CELLS))
def test_drawn_centroids_are_equal_and_on_grid(cell):
    # Draw the cell and take each capacitor's units from its capm squares
    sizes = MIM_CELLS[cell]
    side = sizes["array_side"]
    layout = draw(cell)
    units = capms(layout)
    assert len(units) == (side + 2) ** 2, "expected a full ring of dummies"

    # Find the active units in row-major order, bottom row first
    rows = pattern(side, sizes["capacitors"])
    pitch = sorted({rect.x0 for rect in units})
    active = {(rect.x0, rect.y0): rect for rect in units}
    centroids = set()
    for capacitor in range(sizes["capacitors"]):
        own = [active[(pitch[column + 1], pitch[row + 1])] for row, owners in enumerate(rows)
               for column, owner in enumerate(owners) if owner == capacitor]
        x = sum(rect.x0 + rect.x1 for rect in own) / (2 * len(own))
        y = sum(rect.y0 + rect.y1 for rect in own) / (2 * len(own))
        assert x % 5 == 0 and y % 5 == 0, f"C{capacitor + 1} centroid ({x}, {y}) is off the 5 nm grid"
        centroids.add((x, y))
    assert centroids == {(0, 0)}, centroids

    # Check every unit is the sized square
    expected = round(sizes["unit_side"] * 1000)
    assert {(rect.width, rect.height) for rect in units} == {(expected, expected)}
    print(f"{cell}: one centroid at the origin for {sizes['capacitors']} capacitors")


@pytest.mark.parametrize("cell", sorted(MIM_CELLS))
def test_drawing_turns_into_itself(cell):
    # Turn every painted shape half round about the origin; labels aside
    layout = draw(cell)
    shapes = {(layer, (rect.x0, rect.y0, rect.x1, rect.y1)) for layer, rect in layout.shapes}
    turned = {(layer, (-x1, -y1, -x0, -y0)) for layer, (x0, y0, x1, y1) in shapes}
    assert turned == shapes
    print(f"{cell}: {len(shapes)} shapes, symmetric under a half turn")


@pytest.mark.parametrize("cell", sorted(MIM_CELLS))
def test_every_port_is_labelled(cell):
    layout = draw(cell)
    names = [label.net for label in layout.labels]
    assert names == ports(MIM_CELLS[cell]["capacitors"])


# Sizes the generator refuses, and words of its one-line error
REFUSED = [
    ((1995, 4, 2), "outside 2000 to 10000 nm"),
    ((10005, 4, 2), "outside 2000 to 10000 nm"),
    ((2002, 4, 2), "off the grid"),
    ((10000, 4, 3), "need 2 or 4"),
    ((10000, 6, 2), "multiple of 4"),
    ((10000, 2, 2), "multiple of 4"),
]


@pytest.mark.parametrize("sizes, words", REFUSED, ids=[f"{sizes}" for sizes, _words in REFUSED])
def test_generator_refuses_what_it_cannot_draw(sizes, words):
    with pytest.raises(LayoutError, match=words):
        mim_array("refused", *sizes)


@pytest.mark.parametrize("cell", sorted(MIM_CELLS))
def test_schematic_lists_every_unit(cell):
    # Count the instances of each capacitor and the dummies
    sizes = MIM_CELLS[cell]
    side, capacitors = sizes["array_side"], sizes["capacitors"]
    text = render(cell, sizes)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == side * side + 4 * side + 4
    size = f"{sizes['unit_side']:g}"
    assert all(tokens[3:] == ["sky130_fd_pr__cap_mim_m3_1", f"W={size}", f"L={size}"] for tokens in instances)
    assert not re.search(r"\bm\s*=|mult", text, re.IGNORECASE), "a multiplier is on an instance"

    # Check each capacitor's units join its top plate to BOTTOM, and the dummies sit on VSS
    for k in range(1, capacitors + 1):
        own = [tokens for tokens in instances if tokens[0].startswith(f"XC{k}_")]
        assert len(own) == side * side // capacitors
        assert all(tokens[1:3] == [f"C{k}_TOP", "BOTTOM"] for tokens in own)
    dummies = [tokens for tokens in instances if tokens[0].startswith("XDUMMY_")]
    assert all(tokens[1:3] == ["VSS", "VSS"] for tokens in dummies)
    print(f"{cell}: {len(instances)} instances, {len(dummies)} dummies")
