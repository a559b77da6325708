"""Cascoded mirrors: unit order, shared source stripes and refused sizes."""

import pytest

from clarm import sizing
from clarm.layout.cascode_mirror import cascode_island, device_names, interleave, mirror_island, unit_counts
from clarm.layout.magic import LayoutError


def test_interleave_by_hand():
    # Write short orders out by hand
    assert interleave([0, 2]) == [1, 1]
    assert interleave([1, 2]) == [1, 0, 1]
    assert interleave([0, 8, 8]) == [1, 2, 1, 2, 1, 2, 1, 2, 2, 1, 2, 1, 2, 1, 2, 1]
    print("unit orders match the hand-written ones")


def test_interleave_refuses_two_odd_counts():
    with pytest.raises(LayoutError, match="more than one odd count"):
        interleave([1, 1, 2])


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
@pytest.mark.parametrize("ratios", [[1], [2], [1, 2], [1, 1], [8, 8], [4, 4, 4], [8, 8, 8], [1, 3, 4]])
def test_every_mirror_device_shares_the_centroid(fingers, ratios):
    devices = device_names(ratios)
    counts = unit_counts(fingers, ratios)
    entry = {"primitive": "cascode_mirror", "polarity": "n", "finger_width": 1.0, "length": 0.5,
             "fingers": fingers, "ratios": ratios}

    # Expect the generator to refuse exactly the sizes that the sizing reader refuses
    try:
        sizing.check_cell("mirror", entry)
    except sizing.SizingError:
        with pytest.raises(LayoutError):
            mirror_island(devices, counts, "VSS")
        print(f"{fingers} fingers, ratios {ratios}: refused by both")
        return

    # Average each device's finger positions on the island and compare with its middle
    island = mirror_island(devices, counts, "VSS")
    middle = (len(island.devices) - 1) / 2
    for device, ratio in zip(devices, [1] + ratios):
        positions = [index for index, owner in enumerate(island.devices) if owner == device]
        assert len(positions) == fingers * ratio
        assert sum(positions) / len(positions) == middle, device


def test_every_source_stripe_carries_two_fingers():
    # Count the fingers beside each source stripe of the bias mirror's island
    island = mirror_island(device_names([1, 2]), unit_counts(4, [1, 2]), "VDD")
    assert island.nets[0] == island.nets[-1] == "DREF"
    for index, net in enumerate(island.nets):
        if net == "VDD":
            assert 0 < index < len(island.nets) - 1
    assert island.nets.count("VDD") == len(island.gates) // 2
    print(f"island nets {island.nets}")


def test_cascode_islands_mirror_each_other():
    left, right = cascode_island("OUT1", 3, "left"), cascode_island("OUT1", 3, "right")
    assert left.nets == ["D1", "OUT1", "D1", "OUT1"]
    assert right.nets == left.nets[::-1]
