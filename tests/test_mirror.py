"""Plain mirrors: schematic instances, ports and refused sizes."""

import pytest

from clarm import sizing
from clarm.layout.cascode_mirror import device_names, mirror_drain
from clarm.layout.mirror import ports
from clarm.layout.primitives import generate
from clarm.netlist.render import render
from conftest import SIZING, ports as subckt_ports

MIRROR_CELLS = {cell: sizes for cell, sizes in sizing.load(SIZING).items() if sizes["primitive"] == "mirror"}

# A valid entry that each refused case below spoils in one key
ENTRY = {"primitive": "mirror", "polarity": "n", "finger_width": 1.0, "length": 0.5, "fingers": 2, "ratios": [1]}


def test_sizing_file_holds_the_six_cells():
    # Expect a bias, smallest and largest cell of each polarity
    assert sorted(MIRROR_CELLS) == sorted(f"mirror_{polarity}_{size}" for polarity in "np"
                                          for size in ("bias", "min", "max"))
    print(f"{len(MIRROR_CELLS)} plain mirror cells in {SIZING.name}")


@pytest.mark.parametrize("cell", sorted(MIRROR_CELLS))
def test_schematic_lists_every_finger(cell):
    # Render the cell and split its instances by device
    sizes = MIRROR_CELLS[cell]
    text = render(cell, sizes)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    rail = "VSS" if sizes["polarity"] == "n" else "VDD"
    model = f"sky130_fd_pr__{sizes['polarity']}fet_01v8"
    size = [f"W={sizes['finger_width']:g}", f"L={sizes['length']:g}"]

    # Count each device's fingers and check its drain, gate and source
    for device, ratio in zip(device_names(sizes["ratios"]), [1] + sizes["ratios"]):
        own = [tokens for tokens in instances if tokens[0].startswith(f"XM{device}_")]
        assert [tokens[0] for tokens in own] == [f"XM{device}_{index}" for index in range(sizes["fingers"] * ratio)]
        assert all(tokens[1:] == [mirror_drain(device), "G", rail, rail, model] + size for tokens in own)

    # Check the two island dummies on DREF and the total
    dummies = [tokens for tokens in instances if tokens[0].startswith("XDUMMYM_")]
    assert dummies == [[name, "DREF", rail, "DREF", rail, model] + size for name in ("XDUMMYM_0", "XDUMMYM_1")]
    assert len(instances) == sizes["fingers"] * (1 + sum(sizes["ratios"])) + 2
    print(f"{cell}: {len(instances)} instances, 2 of them dummies")


@pytest.mark.parametrize("cell", sorted(MIRROR_CELLS))
def test_layout_ports_match_the_template(cell):
    # Take the template's ports in order and the layout's labels as a set
    sizes = MIRROR_CELLS[cell]
    template = subckt_ports(render(cell, sizes), cell)
    labels = {label.net for label in generate(cell, sizes).labels}
    assert ports(sizes["polarity"], sizes["ratios"]) == template
    assert labels == set(template)
    print(f"{cell}: ports {' '.join(template)} labelled")


def test_schema_takes_a_length_of_eight_micrometres():
    # Accept the long gates that the cascoded mirror refuses
    checked = sizing.check_cell("long_mirror", dict(ENTRY, length=8.0))
    assert checked["length"] == 8.0
    with pytest.raises(sizing.SizingError, match="above the generator's maximum"):
        sizing.check_cell("long_mirror", dict(ENTRY, primitive="cascode_mirror", length=4.0))
    print("an 8 um gate passes as a plain mirror and a 4 um gate is refused as a cascoded one")


# One spoilt key of ENTRY each, and words of the one-line error
REFUSED = [
    ("short", {"length": 0.145}, "below the kit's minimum of 0.15"),
    ("long", {"length": 8.005}, "above the generator's maximum of 8.0"),
    ("odd_fingers", {"fingers": 3}, "not a multiple of 2"),
    ("few_fingers", {"fingers": 1}, "below the kit's minimum of 2"),
    ("many_fingers", {"fingers": 10}, "above the generator's maximum of 8"),
    ("four_outputs", {"ratios": [1, 1, 1, 1]}, "not a list of 1 to 3 whole numbers"),
    ("no_symmetric_row", {"ratios": [1, 1]}, "no symmetric row"),
    ("text_ratios", {"ratios": "1:6"}, "not a list of 1 to 3 whole numbers"),
    ("text_length", {"length": "4 um"}, "not a number"),
    ("unknown_polarity", {"polarity": "np"}, "expected one of"),
    ("cascode_gate", {"GC": 1.0}, "key GC is not a key of mirror"),
]


@pytest.mark.parametrize("name, change, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_schema_refuses(name, change, words):
    # Expect one line naming the cell and the fault
    with pytest.raises(sizing.SizingError, match=words) as failure:
        sizing.check_cell(f"mirror_{name}", dict(ENTRY, **change))
    assert f"mirror_{name}" in str(failure.value)
    print(f"mirror_{name}: {failure.value}")


@pytest.mark.parametrize("entry", [["mirror", "n", 1.0], "mirror n 1.0 0.5 2", None],
                         ids=["list", "text", "empty"])
def test_schema_refuses_a_garbled_entry(entry):
    # Refuse an entry that is no mapping of keys
    with pytest.raises(sizing.SizingError, match="entry is not a mapping"):
        sizing.check_cell("mirror_garbled", entry)
    print(f"garbled entry {entry!r} refused")


def test_schema_refuses_a_missing_key():
    # Drop the ratios from a valid entry
    entry = {key: value for key, value in ENTRY.items() if key != "ratios"}
    with pytest.raises(sizing.SizingError, match="key ratios is missing"):
        sizing.check_cell("mirror_without_ratios", entry)
    print("an entry without ratios refused")
