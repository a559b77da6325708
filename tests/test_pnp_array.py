"""PNP arrays: unit roles, drawn emitters, wiring, extraction and the schematic."""

import re
from collections import Counter

import pytest

from clarm import sizing
from clarm.layout.magic import LayoutError
from clarm.layout.pnp_array import EMITTER, WELL_HALF, pnp_array, roles
from clarm.netlist.render import render
from conftest import SIZING, build_and_extract, ports

PNP_CELLS = {cell: sizes for cell, sizes in sizing.load(SIZING).items() if sizes["primitive"] == "pnp_array"}
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def draw(cell):
    sizes = PNP_CELLS[cell]
    return pnp_array(cell, sizes["dummy_rings"], round(sizes["unit_gap"] * 1000))


def test_roles_by_hand():
    # Write the 5 x 5 array of one dummy ring out by hand, top row first
    expected = ["ddddd",
                "d888d",
                "d818d",
                "d888d",
                "ddddd"]
    found = roles(1)
    letters = {"E1": "1", "E8": "8", "dummy": "d"}
    drawn = ["".join(letters[found[(column, row)]] for column in range(-2, 3)) for row in range(2, -3, -1)]
    assert drawn == expected

    # Count the units of two rings
    assert Counter(roles(2).values()) == {"E1": 1, "E8": 8, "dummy": 40}
    print("unit roles match the hand-written array")


@pytest.mark.parametrize("cell", sorted(PNP_CELLS))
def test_emitters_share_the_centroid(cell):
    # Take the emitters from the p diffusion and sort them by role
    layout = draw(cell)
    emitters = [rect for layer, rect in layout.shapes if layer == "pdiff"]
    rings = PNP_CELLS[cell]["dummy_rings"]
    assert len(emitters) == (2 * rings + 3) ** 2

    # Check each emitter is the characterised 3.40 um square of 11.56 um2
    assert {(rect.width, rect.height) for rect in emitters} == {(EMITTER, EMITTER)}

    # Compare the centroids of E1 and E8, in nm, and check the 5 nm grid
    pitch = 2 * WELL_HALF + round(PNP_CELLS[cell]["unit_gap"] * 1000)
    role = roles(rings)
    centroids = {}
    for name in ("E1", "E8"):
        own = [rect for rect in emitters
               if role[((rect.x0 + rect.x1) // 2 // pitch, (rect.y0 + rect.y1) // 2 // pitch)] == name]
        assert len(own) == {"E1": 1, "E8": 8}[name]
        x = sum(rect.x0 + rect.x1 for rect in own) / (2 * len(own))
        y = sum(rect.y0 + rect.y1 for rect in own) / (2 * len(own))
        assert x % 5 == 0 and y % 5 == 0, f"{name} centroid ({x}, {y}) is off the 5 nm grid"
        centroids[name] = (x, y)
    assert centroids["E1"] == centroids["E8"]
    print(f"{cell}: E1 and E8 share the centroid {centroids['E1']} nm")


@pytest.mark.parametrize("cell", sorted(PNP_CELLS))
def test_trunks_hold_equal_squares(cell):
    # Take the two metal 3 trunks, E1's up from the centre and E8's down
    layout = draw(cell)
    trunks = [rect for layer, rect in layout.shapes if layer == "metal3" and rect.width != EMITTER]
    assert len(trunks) == 2
    upper = max(trunks, key=lambda rect: rect.y1)
    lower = min(trunks, key=lambda rect: rect.y0)

    # Count the squares beyond each plate; rounding the width to 10 nm costs under 1 %
    pitch = 2 * WELL_HALF + round(PNP_CELLS[cell]["unit_gap"] * 1000)
    first = (upper.y1 - EMITTER // 2) / upper.width
    second = (-pitch - EMITTER // 2 - lower.y0) / lower.width
    assert second == pytest.approx(first, rel=1e-2)
    print(f"{cell}: E1 trunk {first:.3f} squares, E8 trunk {second:.3f} squares")


@pytest.mark.parametrize("cell", sorted(PNP_CELLS))
def test_every_port_is_labelled(cell):
    layout = draw(cell)
    assert [(label.net, label.layer) for label in layout.labels] == [
        ("B", "metal2"), ("E1", "metal3"), ("E8", "metal3"), ("VSS", "metal1")]


# Sizes the generator refuses, and words of its one-line error
REFUSED = [
    ((0, 1500), "the generator draws 1 or 2"),
    ((3, 1500), "the generator draws 1 or 2"),
    ((1, 1265), "below nwell.2a"),
    ((1, 1272), "off the 5 nm grid"),
]


@pytest.mark.parametrize("sizes, words", REFUSED, ids=[f"{sizes[0]} rings {sizes[1]} nm" for sizes, _ in REFUSED])
def test_generator_refuses_what_it_cannot_draw(sizes, words):
    with pytest.raises(LayoutError, match=words):
        pnp_array("refused", *sizes)


@pytest.mark.parametrize("cell", sorted(PNP_CELLS))
def test_schematic_lists_every_unit(cell):
    # Count the instances by their collector, base and emitter nets
    text = render(cell, PNP_CELLS[cell])
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert all(len(tokens) == 5 and tokens[4] == MODEL for tokens in instances)
    side = 2 * PNP_CELLS[cell]["dummy_rings"] + 3
    assert Counter(tuple(tokens[1:4]) for tokens in instances) == {
        ("VSS", "B", "E1"): 1, ("VSS", "B", "E8"): 8, ("VSS", "B", "B"): side * side - 9}
    assert not re.search(r"\bm\s*=|mult", text, re.IGNORECASE), "a multiplier is on an instance"
    assert ports(text, cell) == ["B", "E1", "E8", "VSS"]
    print(f"{cell}: {len(instances)} instances of {MODEL}")


def test_smallest_array_extracts_every_unit(tmp_path):
    # Draw the smallest array with Magic and extract it
    cell = "pnp_array_min"
    _cell, extracted = build_and_extract(cell, PNP_CELLS[cell], tmp_path)

    # Expect the schematic's units, nets and ports, with c b e in Magic's order
    found = Counter(tuple(line.split()[1:5]) for line in extracted.splitlines() if line.startswith("X"))
    assert found == {("VSS", "B", "E1", MODEL): 1, ("VSS", "B", "E8", MODEL): 8, ("VSS", "B", "B", MODEL): 16}
    assert ports(extracted, cell) == ["B", "E1", "E8", "VSS"]
    print(f"{cell}: extracted {sum(found.values())} units of {MODEL}")
