"""Layout checker on small layouts, each just past one rule."""

import importlib.util
import os
import subprocess
import sys

import pytest
import yaml

from clarm.check.__main__ import main
from conftest import CASES, ROOT

CHECK_CASES = CASES / "check"

# Load the case layouts from tests/cases
spec = importlib.util.spec_from_file_location("check_layouts", CHECK_CASES / "layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)


def run_case(case, tmp_path, capsys, declarations=None):
    """Write a case's GDS and groups, run the checker; return (exit code, output)."""
    sheet, top, groups = case
    gds = sheet.write(tmp_path / f"{top}.gds")
    if declarations is None:
        declarations = tmp_path / "groups.yaml"
        declarations.write_text(yaml.safe_dump({"cells": {cell: {"groups": found} for cell, found in groups.items()}}))
    code = main(["--gds", str(gds), "--cell", top, "--groups", str(declarations)])
    output = capsys.readouterr().out
    print(output)
    return code, output


def failures(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def single_failure(case, tmp_path, capsys, declarations=None):
    """Run a case that must fail exactly one rule once; return (that line, output)."""
    code, output = run_case(case, tmp_path, capsys, declarations)
    assert code == 1
    [line] = failures(output)
    return line, output


# Clean cases

def test_clean_pair_passes_at_hand_centroid(tmp_path, capsys):
    # Expect the centroid of the symmetric array: x = 15.4 um / 2, y = 1 um / 2
    code, output = run_case(layouts.clean_pair(), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []
    assert "gate GA at (7.7000, 0.5000), gate GB at (7.7000, 0.5000) um, 4/4 gates, 4 islands" in output
    assert "pair: ring closed" in output


def test_clean_nested_block_passes(tmp_path, capsys):
    code, output = run_case(layouts.nested(), tmp_path, capsys)
    assert code == 0
    assert "block: ring closed" in output
    assert "pair: ring closed" in output


# Matched groups

def test_centroid_one_step_apart_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.centroid_step(), tmp_path, capsys)
    assert line.startswith("FAIL centroid_apart pair at (")
    assert "5 nm apart" in line


@pytest.mark.parametrize("order", ["GA first", "GB first"])
def test_centroid_apart_fails_in_both_member_orders(order, tmp_path, capsys):
    # Declare the members in both orders; the spread is the same
    sheet, top, _groups = layouts.centroid_step()
    members = [{"gate": "GA"}, {"gate": "GB"}]
    groups = {"pair": {"pair": members if order == "GA first" else members[::-1]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert "centroid_apart" in line and "5 nm apart" in line


def test_centroid_off_grid_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.centroid_off_grid(), tmp_path, capsys)
    assert line.startswith("FAIL centroid_off_grid pair at (7.701, 0.500) um")


def test_missing_end_dummy_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.missing_dummy(), tmp_path, capsys)
    assert line.startswith("FAIL dummy_missing pair at (14.175, 0.500) um")


def test_dummy_on_member_gate_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.dummy_tied(), tmp_path, capsys)
    assert line.startswith("FAIL dummy_tied pair at (14.825, 0.500) um")
    assert "GA" in line


def test_gate_with_one_side_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.one_sided_gate(), tmp_path, capsys)
    assert line.startswith("FAIL device_unassigned pair at (0.800, 2.450) um")


@pytest.mark.parametrize("members, rule, count", [
    ([{"gate": "GA"}, {"source": "SA"}], "FAIL member_overlap pair", 4),
    ([{"gate": "GA", "source": "SB"}, {"gate": "GB"}], "FAIL member_missing pair", 1),
])
def test_bad_member_fails(members, rule, count, tmp_path, capsys):
    # Expect one failure for each of A's four gates that two members claim
    sheet, top, _groups = layouts.clean_pair()
    code, output = run_case((sheet, top, {"pair": {"pair": members}}), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert len(found) == count and all(line.startswith(rule) for line in found)


def test_member_of_two_devices_fails(tmp_path, capsys):
    # Declare A by its drain, which the fingers on GA and on GX share
    sheet, top, _groups = layouts.second_device_on_sources()
    groups = {"pair": {"pair": [{"drain": "DA"}, {"gate": "GB"}]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith("FAIL member_ambiguous pair")
    assert "gate GA" in line and "gate GX" in line


def test_two_labels_on_one_net_fail(tmp_path, capsys):
    code, output = run_case(layouts.two_labels_on_drain(), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert found and all(line.startswith("FAIL label_short pair") and "DA,DX" in line for line in found)
    assert "pair: groups not checked" in output


def test_gates_without_groups_fail(tmp_path, capsys):
    sheet, top, _groups = layouts.clean_pair()
    line, _output = single_failure((sheet, top, {}), tmp_path, capsys)
    assert line.startswith("FAIL groups_missing pair")


# Guard rings

def test_gap_in_outer_ring_fails(tmp_path, capsys):
    # Leave a 5 nm gap in the left side, 1 um above its bottom end
    line, _output = single_failure(layouts.outer_gap(), tmp_path, capsys)
    assert line.startswith("FAIL ring_open pair at (-1.910, -0.498) um")


def test_gap_in_inner_ring_under_whole_outer_ring_fails(tmp_path, capsys):
    line, output = single_failure(layouts.nested(inner={"gap": ("right", 2000, 2400)}), tmp_path, capsys)
    assert line.startswith("FAIL ring_open pair at (17.310, 0.700) um")
    assert "block: ring closed" in output


def test_gap_in_block_ring_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.nested(outer={"gap": ("top", 5000, 5200)}), tmp_path, capsys)
    assert line.startswith("FAIL ring_open block at (1.690, 14.410) um")


@pytest.mark.parametrize("where, place", [("pair", "(18.000, 0.500)"), ("block", "(30.500, 0.500)")])
def test_device_outside_its_ring_fails(where, place, tmp_path, capsys):
    # Put an island outside the pair's ring but inside the block's, or outside the block's
    line, _output = single_failure(layouts.nested(stray=where), tmp_path, capsys)
    assert line.startswith(f"FAIL device_outside_ring {where} at {place} um")


@pytest.mark.parametrize("net", ["GND", None])
def test_ring_not_on_vss_fails(net, tmp_path, capsys):
    line, _output = single_failure(layouts.ring_not_vss(net), tmp_path, capsys)
    assert line.startswith("FAIL ring_not_vss pair")
    assert (f"net {net}" if net else "a net of no label") in line


@pytest.mark.parametrize("outer_gap_first", [True, False])
def test_open_outer_ring_fails_in_both_orders(outer_gap_first, tmp_path, capsys):
    # Draw a closed inner ring and a larger open one, in either order
    line, _output = single_failure(layouts.two_rings(outer_gap_first), tmp_path, capsys)
    assert line.startswith("FAIL ring_open pair at (-0.160, 4.410) um")


@pytest.mark.parametrize("tap_first", [True, False])
def test_lone_tap_inside_closed_ring_passes_in_both_orders(tap_first, tmp_path, capsys):
    code, output = run_case(layouts.stray_tap(tap_first), tmp_path, capsys)
    assert code == 0


# Contacts at a 340 nm pitch leave bare runs of 1.87 um and 2.21 um either
# side of the rule's 2 um (1 um reach on both sides)
def test_bare_stretch_just_past_reach_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.bare_stretch(2060), tmp_path, capsys)
    assert line.startswith("FAIL ring_uncontacted pair")


def test_bare_stretch_within_reach_passes(tmp_path, capsys):
    code, output = run_case(layouts.bare_stretch(1700), tmp_path, capsys)
    assert code == 0


def test_ring_with_two_holes_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.split_ring(), tmp_path, capsys)
    assert line.startswith("FAIL ring_holes pair") and "2 holes" in line


# Inputs

def test_unknown_layer_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.unknown_layer(), tmp_path, capsys)
    assert line.startswith("FAIL unknown_layer pair at (0.050, 0.050) um: layer 81/4")


def test_missing_gds_fails(tmp_path, capsys):
    code = main(["--gds", str(tmp_path / "none.gds"), "--cell", "pair", "--groups", str(CHECK_CASES / "pair.yaml")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAIL input pair: GDS" in output and "not found" in output


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a stream file\n")
    code = main(["--gds", str(gds), "--cell", "pair", "--groups", str(CHECK_CASES / "pair.yaml")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAIL input pair: GDS" in output and "cannot be read" in output


def test_missing_top_cell_fails(tmp_path, capsys):
    sheet, _top, _groups = layouts.clean_pair()
    gds = sheet.write(tmp_path / "pair.gds")
    code = main(["--gds", str(gds), "--cell", "block", "--groups", str(CHECK_CASES / "pair.yaml")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAIL cell_missing block" in output


def test_declared_cell_without_devices_fails(tmp_path, capsys):
    # Declare the pair's groups on a cell that holds only a label
    sheet = layouts.Sheet()
    sheet.label("empty", "GA", 0, 0)
    code, output = run_case((sheet, "empty", {"empty": layouts.PAIR}), tmp_path, capsys)
    assert code == 1
    assert [line.split(" at ")[0] for line in failures(output)] == ["FAIL ring_missing empty", "FAIL net_unlabelled empty"]


def test_declared_net_without_label_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.clean_pair(), tmp_path, capsys, CHECK_CASES / "unlabelled_net.yaml")
    assert line.startswith("FAIL net_unlabelled pair") and "GC" in line


@pytest.mark.parametrize("case, words", [
    ("garbled.yaml", ["not YAML"]),
    ("lone_member.yaml", ["group pair", "two or more members"]),
    ("unknown_terminal.yaml", ["key base", "not one of"]),
    ("no_cells.yaml", ["the one key cells"]),
    ("no_such_file.yaml", ["not found"]),
])
def test_garbled_declaration_fails(case, words, tmp_path, capsys):
    sheet, top, _groups = layouts.clean_pair()
    gds = sheet.write(tmp_path / "pair.gds")
    code = main(["--gds", str(gds), "--cell", top, "--groups", str(CHECK_CASES / case)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    [line] = failures(output)
    assert line.startswith("FAIL input:")
    for word in words:
        assert word in line


def test_configuration_runs_every_cell(tmp_path):
    # Run the command on a configuration of two cells, one of them open
    (tmp_path / "signoff").mkdir()
    (tmp_path / "sizing").mkdir()
    (tmp_path / "gds").mkdir()
    layouts.clean_pair()[0].write(tmp_path / "gds" / "pair.gds")
    layouts.outer_gap()[0].write(tmp_path / "gds" / "open_pair.gds")
    renamed = tmp_path / "gds" / "open_pair.gds"
    sheet = layouts.outer_gap()[0]
    sheet.layout.cell("pair").name = "open_pair"
    sheet.write(renamed)
    (tmp_path / "signoff" / "toy.toml").write_text(
        '[library]\ncells = ["pair", "open_pair"]\nlayout = "gds/{cell}.gds"\n')
    entry = "{primitive: diff_pair, common: source, finger_width: 1.0, length: 0.15, fingers: 2, groups: {pair: [{gate: GA}, {gate: GB}]}}"
    (tmp_path / "sizing" / "toy.yaml").write_text(f"kit: sky130A\ncells:\n  pair: {entry}\n  open_pair: {entry}\n")
    result = subprocess.run([sys.executable, "-m", "clarm.check", "signoff/toy.toml"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "pair group pair:" in result.stdout
    assert [line.split(" at ")[0] for line in failures(result.stdout)] == ["FAIL ring_open open_pair"]
    assert result.stdout.strip().splitlines()[-1] == "clarm.check: 2 cells, 1 failures"
