"""Guard rings drawn alone."""

import pytest

from clarm import sizing
from conftest import SIZING, devices, ports

RING_CELLS = sorted(cell for cell, sizes in sizing.load(SIZING).items() if sizes["primitive"] == "guard_ring")


@pytest.mark.parametrize("cell", RING_CELLS)
def test_guard_ring_extracts_ports_only(rings, cell):
    # Stand in for LVS, which refuses a cell with no device
    entry = rings[cell]
    extracted = entry["extracted"]
    assert devices(extracted) == []
    expected = ["VDD", "VSS"] if entry["sizes"]["nwell"] else ["VSS"]
    found = sorted(ports(extracted, cell))
    print(f"{cell}: ports {found}, no device")
    assert found == expected
    assert found == sorted(ports(entry["schematic"], cell))


def test_every_ring_was_built(rings):
    # Check the session built every ring of the sizing file
    assert sorted(rings) == RING_CELLS
    print(f"{len(RING_CELLS)} rings built and extracted")
