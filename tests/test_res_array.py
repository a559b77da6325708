"""Resistor arrays: unit order, wiring plan, drawn centroids and the schematic."""

import re

import pytest

from clarm import sizing
from clarm.layout.magic import LayoutError
from clarm.layout.res_array import res_array, sequence, slots, unit_nets
from clarm.netlist.render import render
from conftest import SIZING

RES_CELLS = {cell: sizes for cell, sizes in sizing.load(SIZING).items() if sizes["primitive"] == "res_array"}


def test_sequence_by_hand():
    # Write the two-resistor orders out by hand
    assert sequence(2, 2) == [0, 1, 1, 0]
    assert sequence(2, 4) == [0, 1, 0, 1, 1, 0, 1, 0]
    assert sequence(3, 2) == [0, 1, 2, 2, 1, 0]
    print("unit orders match the hand-written ones")


@pytest.mark.parametrize("resistors", [2, 3, 4])
@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_every_resistor_shares_the_centroid(resistors, units):
    # Average each resistor's positions and compare with the row's middle
    order = sequence(resistors, units)
    middle = (len(order) - 1) / 2
    for resistor in range(resistors):
        positions = [index for index, owner in enumerate(order) if owner == resistor]
        assert len(positions) == units
        assert sum(positions) / units == middle


def test_series_chain_by_hand():
    # Chain two units of R1 at positions 0 and 3, joined at the top
    nets = unit_nets([0, 1, 1, 0], 2, 2, "series")
    assert nets == [("R1_J0", "R1_A"), ("R2_J0", "R2_A"), ("R2_J0", "R2_B"), ("R1_J0", "R1_B")]

    # Chain four units alternately at the top and the bottom
    nets = unit_nets([0, 0, 0, 0, 1, 1, 1, 1], 2, 4, "series")
    assert nets[:4] == [("R1_J0", "R1_A"), ("R1_J0", "R1_J1"), ("R1_J2", "R1_J1"), ("R1_J2", "R1_B")]
    print("series chains join each unit to the next once")


def test_parallel_units_share_their_ends():
    nets = unit_nets(sequence(2, 2), 2, 2, "parallel")
    assert nets == [("R1_A", "R1_B"), ("R2_A", "R2_B"), ("R2_A", "R2_B"), ("R1_A", "R1_B")]


@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_end_buses_give_every_resistor_the_same_riser_length(connection):
    # Add the slot indices of each resistor's two ends, counted outwards on their side
    top, bottom = slots(4, 4, connection)
    place = {bus.net: index for index, bus in enumerate(top)}
    place.update({bus.net: index for index, bus in enumerate(bottom)})
    sums = {place[f"R{k}_A"] + place[f"R{k}_B"] for k in range(1, 5)}
    assert len(sums) == 1, sums
    print(f"{connection}: every resistor's end slots add up to {sums.pop()}")


def bodies(layout):
    """Body rectangles of a drawn array, left to right."""
    return sorted((rect for layer, rect in layout.shapes if layer == "xpolyres"), key=lambda rect: rect.x0)


@pytest.mark.parametrize("cell", sorted(RES_CELLS))
def test_drawn_centroids_are_equal_and_on_grid(cell):
    # Draw the cell and take each resistor's units from its body rectangles
    sizes = RES_CELLS[cell]
    width, length = round(sizes["unit_width"] * 1000), round(sizes["unit_length"] * 1000)
    layout = res_array(cell, width, length, sizes["resistors"], sizes["units"], sizes["connection"])
    drawn = bodies(layout)
    order = sequence(sizes["resistors"], sizes["units"])
    assert len(drawn) == len(order) + 2, "expected one dummy at each end"

    # Compare the centroids of all resistors, in nm, and check the 5 nm grid
    centroids = set()
    for resistor in range(sizes["resistors"]):
        units = [rect for rect, owner in zip(drawn[1:-1], order) if owner == resistor]
        x = sum(rect.x0 + rect.x1 for rect in units) / (2 * len(units))
        y = sum(rect.y0 + rect.y1 for rect in units) / (2 * len(units))
        assert x % 5 == 0 and y % 5 == 0, f"R{resistor + 1} centroid ({x}, {y}) is off the 5 nm grid"
        centroids.add((x, y))
    assert len(centroids) == 1, centroids

    # Check the body is 160 nm shorter than the model's length
    assert {rect.height for rect in drawn} == {length - 160}
    print(f"{cell}: one centroid {centroids.pop()} nm for {sizes['resistors']} resistors")


@pytest.mark.parametrize("cell", sorted(RES_CELLS))
def test_every_port_is_labelled(cell):
    sizes = RES_CELLS[cell]
    width, length = round(sizes["unit_width"] * 1000), round(sizes["unit_length"] * 1000)
    layout = res_array(cell, width, length, sizes["resistors"], sizes["units"], sizes["connection"])
    names = [label.net for label in layout.labels]
    expected = [f"R{k}_{end}" for k in range(1, sizes["resistors"] + 1) for end in "AB"] + ["VSS"]
    assert names == expected


# Sizes the generator refuses, and words of its one-line error
REFUSED = [
    ((360, 10000, 2, 2, "series"), "not one of the kit's"),
    ((350, 500, 2, 2, "series"), "shorter than 350 nm"),
    ((350, 10005, 2, 2, "series"), "not a multiple of 10 nm"),
    ((350, 10000, 2, 3, "series"), "even count"),
    ((350, 10000, 1, 2, "series"), "two or more"),
    ((350, 10000, 2, 2, "chain"), "neither series nor parallel"),
]


@pytest.mark.parametrize("sizes, words", REFUSED, ids=[words for _sizes, words in REFUSED])
def test_generator_refuses_what_it_cannot_draw(sizes, words):
    with pytest.raises(LayoutError, match=words):
        res_array("refused", *sizes)


@pytest.mark.parametrize("cell", sorted(RES_CELLS))
def test_schematic_lists_every_unit(cell):
    # Count the instances of each resistor and the dummies
    sizes = RES_CELLS[cell]
    text = render(cell, sizes)
    model = "sky130_fd_pr__res_xhigh_po_" + f"{sizes['unit_width']:.2f}".replace(".", "p")
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == sizes["resistors"] * sizes["units"] + 2
    assert all(tokens[4] == model and tokens[5] == f"L={sizes['unit_length']:g}" for tokens in instances)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE), "a multiplier is on an instance"

    # Walk each series resistor from its A end to its B end
    for k in range(1, sizes["resistors"] + 1):
        own = [tokens for tokens in instances if tokens[0].startswith(f"XR{k}_")]
        if sizes["connection"] == "parallel":
            assert all(tokens[1:4] == [f"R{k}_A", f"R{k}_B", "VSS"] for tokens in own)
            continue
        node = f"R{k}_A"
        for tokens in own:
            assert tokens[1] == node
            node = tokens[2]
        assert node == f"R{k}_B"
    print(f"{cell}: {len(instances)} instances with model {model}")
