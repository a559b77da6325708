"""Generators: every primitive built in Magic extracts what its template lists."""

from collections import Counter

import pytest

from conftest import devices, ports
from clarm import sizing
from conftest import SIZING

CELLS = sorted(sizing.load(SIZING))
TRANSISTOR_CELLS = [cell for cell in CELLS if not cell.startswith("guard_ring")]
RING_CELLS = [cell for cell in CELLS if cell.startswith("guard_ring")]


@pytest.mark.parametrize("cell", TRANSISTOR_CELLS)
def test_extracted_devices_match_template(primitives, cell):
    # Compare kinds, sizes and terminals
    entry = primitives[cell]
    schematic = Counter(devices(entry["schematic"]))
    extracted = Counter(devices(entry["extracted"]))
    count = sum(schematic.values())
    print(f"{cell}: {count} devices in the template, {sum(extracted.values())} extracted")
    assert count > 0
    assert extracted == schematic

    # Compare port lists
    assert sorted(ports(entry["extracted"], cell)) == sorted(ports(entry["schematic"], cell))


@pytest.mark.parametrize("cell", [cell for cell in TRANSISTOR_CELLS if cell.startswith("diff_pair_cs")])
def test_common_source_pair_keeps_two_sources(primitives, cell):
    # Find the sources of the gates on GA and of the gates on GB
    found = devices(primitives[cell]["extracted"])
    sources = {}
    for _model, _w, _l, gate, terminals, _bulk in found:
        if gate in ("GA", "GB"):
            sources.setdefault(gate, set()).update(terminals - {"DA", "DB"})
    print(f"{cell}: GA sources {sorted(sources['GA'])}, GB sources {sorted(sources['GB'])}")
    assert sources == {"GA": {"SA"}, "GB": {"SB"}}


@pytest.mark.parametrize("cell", RING_CELLS)
def test_guard_ring_extracts_ports_only(primitives, cell):
    # Stand in for LVS, which refuses a cell with no device
    entry = primitives[cell]
    extracted = entry["extracted"]
    assert devices(extracted) == []
    expected = ["VDD", "VSS"] if entry["sizes"]["nwell"] else ["VSS"]
    found = sorted(ports(extracted, cell))
    print(f"{cell}: ports {found}, no device")
    assert found == expected
    assert found == sorted(ports(entry["schematic"], cell))


def test_every_cell_was_built(primitives):
    # Check the session built the whole sizing file
    assert sorted(primitives) == CELLS
    print(f"{len(CELLS)} cells built and extracted")
