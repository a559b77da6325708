"""Bias block layout: its own devices' cells, the column router and the block's wiring plan.

The tests draw the block from the committed sizing file in Python, and
hold the plan to the schematic: every device that the layout draws as a
cell's island is a device of the rendered template with the same nets and
size, and every cell port lands on a net of the template. signoff's drc and
lvs run on the built block in make test.
"""

import re
from collections import Counter

import pytest
import yaml

from clarm import sizing
from clarm.layout import bias, bias_devices
from clarm.layout.magic import LayoutError, Rect
from clarm.layout.mos import Island, gate_x, island_width, ISLAND_GAP, draw_row, Bus
from clarm.netlist.render import render_block
from conftest import ROOT

SIZING = ROOT / "sizing" / "bias.yaml"


@pytest.fixture(scope="module")
def document():
    return sizing.read_yaml(SIZING, "sizing file")


@pytest.fixture(scope="module")
def netlist(document):
    return render_block(document, sizing.load(SIZING))


@pytest.fixture(scope="module")
def block(document):
    print("drawing the bias block from sizing/bias.yaml", flush=True)
    return bias.bias_block({"cells": sizing.load(SIZING), "devices": document["devices"]})


def block_devices(netlist):
    """Transistor lines of the bias subcircuit by instance: (drain, gate, source, model, W, L)."""
    body = netlist[netlist.index(".subckt bias "):]
    found = {}
    for line in body.splitlines():
        match = re.match(r"X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) W=(\S+) L=(\S+)$", line)
        if match:
            name, drain, gate, source, _body, model, width, length = match.groups()
            found[name] = (drain, gate, source, model, float(width), float(length))
    return found


# Column router
def pin(name, low, high):
    return bias.Pin(name, "metal3", Rect(low - 1000, 0, high + 1000, 400), low, high, True, "cell")


def test_columns_keep_metal4_spacing_in_both_orders():
    needed = bias.COLUMN_WIDTH + bias.COLUMN_SPACE
    for order in ((0, 1), (1, 0)):
        pins = [pin("A", 0, 10000), pin("B", 0, 10000)]
        placed = bias.assign_columns([pins[index] for index in order])
        xs = sorted(found.x for found in placed)
        print(f"order {order}: columns at {xs}")
        assert xs == [0, needed]


def test_columns_one_step_too_close_fail():
    # The second pin's range ends 10 nm short of the first free place
    needed = bias.COLUMN_WIDTH + bias.COLUMN_SPACE
    with pytest.raises(LayoutError, match="no free column"):
        bias.assign_columns([pin("A", 0, 0), pin("B", 0, needed - 10)])
    placed = bias.assign_columns([pin("A", 0, 0), pin("B", 0, needed)])
    assert [found.x for found in placed] == [0, needed]


def test_power_columns_are_wider_apart():
    placed = bias.assign_columns([pin("VDD", 0, 0), pin("G", 0, 10000)])
    gap = placed[1].x - placed[0].x
    assert gap == (bias.POWER_COLUMN_WIDTH + bias.COLUMN_WIDTH) // 2 + bias.COLUMN_SPACE


# Low-threshold rows
def test_low_threshold_row_marks_every_gate_dummies_included():
    island = Island(nets=["S", "D", "S"], gates=["G", "G"], devices=["M", "M"], gate_sides=["inner"])
    row = draw_row("case", [island, island], [Bus("D"), Bus("G")], [Bus("S")], 2000, 2000, "n", "low")
    marks = [rect for layer, rect in row.layout.shapes if layer == "nfetlvt"]
    assert len(marks) == 2 * (2 + 2)
    step = island_width(2, 2000) + ISLAND_GAP
    expected = {Rect(offset + gate_x(index, 2000), 0, offset + gate_x(index, 2000) + 2000, 2000)
                for offset in (0, step) for index in range(4)}
    assert set(marks) == expected
    standard = draw_row("case", [island], [Bus("D"), Bus("G")], [Bus("S")], 2000, 2000, "n")
    assert not [layer for layer, _rect in standard.layout.shapes if layer.endswith("lvt")]


def test_unknown_threshold_fails():
    island = Island(nets=["S", "D"], gates=["G"], devices=["M"], gate_sides=["inner"])
    with pytest.raises(LayoutError, match="threshold"):
        draw_row("case", [island], [Bus("D"), Bus("G")], [Bus("S")], 2000, 2000, "n", "ultra")


# Device cells against the template
def test_every_drawn_device_is_in_the_template(document, netlist):
    devices = block_devices(netlist)
    sizes = document["devices"]
    drawn = [member for cell in bias_devices.CELLS for pair in cell.pairs for member in pair]
    drawn += [single for cell in bias_devices.CELLS for single in cell.singles]
    for device in drawn:
        part = sizes[device.key]
        fingers = {name: line for name, line in devices.items() if re.fullmatch(device.instance + r"_\d+_\d+", name)}
        print(f"{device.instance}: {len(fingers)} fingers in the template")
        assert len(fingers) == part["fingers"] * part["islands"]
        for drain, gate, source, model, width, length in fingers.values():
            assert (drain, gate, source) == (device.drain, device.gate, device.source)
            assert (model, width, length) == (part["model"], part["finger_width"], part["length"])
        assert part["finger_width"] * len(fingers) == pytest.approx(part["width"])
    instances = {name.rsplit("_", 2)[0] for name in devices if not name.startswith("DUMMY_")}
    assert instances == {device.instance for device in drawn}


def test_every_island_has_two_dummies_in_the_template(document, netlist):
    dummies = Counter(name.rsplit("_", 2)[0][len("DUMMY_"):] for name in block_devices(netlist)
                      if name.startswith("DUMMY_"))
    for key, count in dummies.items():
        print(f"{key}: {count} dummies")
    for cell in bias_devices.CELLS:
        for device in [member for pair in cell.pairs for member in pair] + list(cell.singles):
            assert dummies[device.instance] == 2 * document["devices"][device.key]["islands"]


def test_pair_with_one_island_fails(document):
    devices = {key: dict(value) for key, value in document["devices"].items()}
    devices["input_pair"]["islands"] = 1
    with pytest.raises(LayoutError, match="two islands"):
        bias_devices.device_cell(bias_devices.CELLS[0], devices)


def test_device_of_another_finger_size_fails(document):
    devices = {key: dict(value) for key, value in document["devices"].items()}
    devices["stage"]["finger_width"] = 1.0
    devices["stage"]["fingers"] = 4
    with pytest.raises(LayoutError, match="another size"):
        bias_devices.device_cell(bias_devices.CELLS[1], devices)


def test_compensation_side_off_grid_fails():
    with pytest.raises(LayoutError, match="multiple"):
        bias_devices.compensation_cell(20005)


def test_declarations_are_committed(document):
    assert document["layout"] == bias_devices.layout_declarations()


# Block wiring plan
def test_every_port_lands_on_a_template_net(netlist):
    body = netlist[netlist.index(".subckt bias "):]
    nets = set(re.findall(r"\S+", body)) - {".subckt", ".ends"}
    for cell, ports in bias.WIRING.items():
        for net in ports.values():
            assert net in nets, f"{cell} joins {net}, which the template does not name"
    ports = body.splitlines()[0].split()[2:]
    assert tuple(ports) == bias.PORTS


def test_columns_stand_apart_and_inside_their_cells(block):
    subcells, layout = block
    columns = [rect for layer, rect in layout.shapes if layer == "metal4"]
    print(f"{len(columns)} metal 4 columns")
    for index, first in enumerate(columns):
        for second in columns[index + 1:]:
            apart = max(second.x0 - first.x1, first.x0 - second.x1)
            overlap_y = min(first.y1, second.y1) > max(first.y0, second.y0)
            assert apart >= bias.COLUMN_SPACE or not overlap_y, (first, second)
    assert len(layout.instances) == len(subcells) == len(bias.ROW_BELOW) + len(bias.ROW_ABOVE)


def test_every_net_has_a_track_and_a_column(block):
    _subcells, layout = block
    labels = [label.net for label in layout.labels]
    assert labels == list(bias.PORTS)
    nets = set(bias.TRACKS)
    wired = {net for ports in bias.WIRING.values() for net in ports.values()} | {"EA"}
    assert wired == nets


# Block builds from a sizing file
def test_block_of_no_generator_fails(tmp_path, document):
    from clarm.layout.build import build_block
    changed = dict(document, block="nomixer")
    path = tmp_path / "nomixer.yaml"
    path.write_text(yaml.safe_dump(changed, sort_keys=False))
    with pytest.raises(LayoutError, match="no layout generator"):
        build_block(path, tmp_path / "build", 1)


def test_block_without_devices_fails(tmp_path, document):
    from clarm.layout.build import build_block
    changed = {key: value for key, value in document.items() if key != "devices"}
    path = tmp_path / "bias.yaml"
    path.write_text(yaml.safe_dump(changed, sort_keys=False))
    with pytest.raises(LayoutError, match="key devices is missing"):
        build_block(path, tmp_path / "build", 1)
