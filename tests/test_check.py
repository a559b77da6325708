"""Layout checker on small layouts, each just past one rule."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from clarm.check import CheckError
from clarm.check.__main__ import load_config, main
from conftest import CASES, ROOT

CHECK_CASES = CASES / "check"

# Load the case layouts from tests/cases
spec = importlib.util.spec_from_file_location("check_layouts", CHECK_CASES / "layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)


def run_case(case, tmp_path, capsys, declarations=None, singles=None):
    """Write a case's GDS with its groups and any singles by cell, run the checker; return (exit code, output)."""
    sheet, top, groups = case
    gds = sheet.write(tmp_path / f"{top}.gds")
    if declarations is None:
        declarations = tmp_path / "groups.yaml"
        entries = {cell: {"groups": found} for cell, found in groups.items()}
        for cell, found in (singles or {}).items():
            entries.setdefault(cell, {})["singles"] = found
        declarations.write_text(yaml.safe_dump({"cells": entries}))
    code = main(["--gds", str(gds), "--cell", top, "--groups", str(declarations)])
    output = capsys.readouterr().out
    print(output)
    return code, output


def failures(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def single_failure(case, tmp_path, capsys, declarations=None, singles=None):
    """Run a case that must fail exactly one rule once; return (that line, output)."""
    code, output = run_case(case, tmp_path, capsys, declarations, singles)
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


def test_dummy_on_its_body_net_passes(tmp_path, capsys):
    # Accept end dummies whose gates sit on VSS, the members' source and the dummies' own substrate
    code, output = run_case(layouts.grounded_pair(), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []


def test_dummy_on_a_member_net_other_than_its_body_fails(tmp_path, capsys):
    # Fail the same dummies in an n-well on VDD, where a gate on VSS conducts
    code, output = run_case(layouts.grounded_pair(well=True), tmp_path, capsys)
    found = failures(output)
    assert code == 1
    assert len(found) == 8
    assert all(line.startswith("FAIL dummy_tied pair at") and "gate is on VSS" in line for line in found)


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


# Resistor groups: units at x = 2 um times the slot, centres 0.345 um right of that, y = 2 um

RESISTOR_LINE = ("plus R1_A minus R1_B at (5.3450, 2.0000), plus R2_A minus R2_B at (5.3450, 2.0000) um,"
                 " 2/2 units, 1 rows")


@pytest.mark.parametrize("connection", ["parallel", "series"])
def test_clean_resistor_pair_passes_at_hand_centroid(connection, tmp_path, capsys):
    # Expect A in slots 1 and 4 and B in slots 2 and 3 to share x = 5 um + 0.345 um
    code, output = run_case(layouts.resistor_pair(connection), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []
    assert f"resistors group pair: {RESISTOR_LINE}" in output
    assert "resistors: ring closed" in output


def test_clean_resistor_column_passes(tmp_path, capsys):
    # Turn the row by 90 degrees, so that horizontal bodies stand in one column
    code, output = run_case(layouts.resistor_pair(rotate=True), tmp_path, capsys)
    assert code == 0
    assert "at (-2.0000, 5.3450), plus R2_A minus R2_B at (-2.0000, 5.3450) um, 2/2 units, 1 rows" in output


@pytest.mark.parametrize("order, place", [("R1 first", "(5.350, 2.000)"), ("R2 first", "(5.345, 2.000)")])
def test_resistor_centroid_one_step_apart_fails_in_both_orders(order, place, tmp_path, capsys):
    # Move the last A unit 10 nm right, so A's centroid moves one 5 nm step
    sheet, top, _groups = layouts.resistor_pair(step=10)
    members = layouts.RESISTORS["pair"]
    groups = {top: {"pair": members if order == "R1 first" else members[::-1]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith(f"FAIL centroid_apart resistors at {place} um")
    assert "5 nm apart" in line


def test_resistor_centroid_off_grid_fails(tmp_path, capsys):
    # Move every unit 1 nm right, so the common centroid leaves the grid
    line, _output = single_failure(layouts.resistor_pair(shift=1), tmp_path, capsys)
    assert line.startswith("FAIL centroid_off_grid resistors at (5.346, 2.000) um")


@pytest.mark.parametrize("order, rotate, place", [
    (".ABBAD", False, "(2.345, 2.000)"),
    ("DABBA.", False, "(8.345, 2.000)"),
    (".ABBAD", True, "(-2.000, 2.345)"),
])
def test_resistor_row_without_end_dummy_fails(order, rotate, place, tmp_path, capsys):
    # Leave the dummy out of the first or the last slot, in a row and in a column
    line, _output = single_failure(layouts.resistor_pair(order=order, rotate=rotate), tmp_path, capsys)
    assert line.startswith(f"FAIL dummy_missing resistors at {place} um")
    assert "plus R1_A minus R1_B" in line


def test_resistor_dummy_on_member_end_fails(tmp_path, capsys):
    # Join the last dummy's top head to A's end R1_B
    line, _output = single_failure(layouts.resistor_pair(tied=True), tmp_path, capsys)
    assert line.startswith("FAIL dummy_tied resistors at (10.345, 2.000) um")
    assert "head is on R1_B" in line


def test_resistor_body_with_one_head_fails(tmp_path, capsys):
    line, output = single_failure(layouts.resistor_pair(one_head=True), tmp_path, capsys)
    assert line.startswith("FAIL device_unassigned resistors at (10.345, 2.000) um")
    assert "1 head pieces" in line
    assert "resistors: groups not checked" in output


def test_resistor_heads_not_at_opposite_ends_fail(tmp_path, capsys):
    line, _output = single_failure(layouts.bent_resistor(), tmp_path, capsys)
    assert line.startswith("FAIL device_unassigned bent at (0.345, 2.000) um")
    assert "heads are not at opposite ends" in line


def test_resistor_unit_in_no_group_fails(tmp_path, capsys):
    # Put a dummy between A and B on each side, where it ends no row
    code, output = run_case(layouts.resistor_pair(order="DAXBBXAD"), tmp_path, capsys)
    assert code == 1
    assert [line.split(":")[0] for line in failures(output)] == [
        "FAIL device_unassigned resistors at (4.345, 2.000) um",
        "FAIL device_unassigned resistors at (10.345, 2.000) um",
    ]


@pytest.mark.parametrize("members, rule, count", [
    ([{"plus": "R1_A", "minus": "R2_B"}, {"plus": "R2_A", "minus": "R2_B"}], "FAIL member_missing resistors", 1),
    ([{"plus": "R1_A"}, {"minus": "R1_B"}], "FAIL member_overlap resistors", 2),
])
def test_bad_resistor_member_fails(members, rule, count, tmp_path, capsys):
    # Expect one overlap for each of A's two units that two members claim
    sheet, top, _groups = layouts.resistor_pair()
    code, output = run_case((sheet, top, {top: {"pair": members}}), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert len(found) == count and all(line.startswith(rule) for line in found)


def test_resistor_member_of_two_resistors_fails(tmp_path, capsys):
    # Label A's inner net R1_M, which splits the string in two resistors that both touch it
    sheet, top, _groups = layouts.resistor_pair("series", middle="R1_M")
    groups = {top: {"pair": [{"minus": "R1_M"}, {"plus": "R2_A", "minus": "R2_B"}]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith("FAIL member_ambiguous resistors at (2.345, 2.000) um")
    assert "resistor between R1_A and R1_M" in line and "resistor between R1_B and R1_M" in line


def test_two_labels_on_resistor_end_fail(tmp_path, capsys):
    # Label B's bottom end a second time, as R2_X
    sheet, top, groups = layouts.resistor_pair()
    sheet.label(top, "R2_X", 2 * layouts.UNIT_PITCH + layouts.UNIT_WIDTH // 2, -layouts.NEAR, "met1_label")
    code, output = run_case((sheet, top, groups), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert len(found) == 2
    assert all(line.startswith("FAIL label_short resistors") and "R2_A" in line and "R2_X" in line for line in found)


def test_resistor_units_without_groups_fail(tmp_path, capsys):
    sheet, top, _groups = layouts.resistor_pair()
    line, _output = single_failure((sheet, top, {}), tmp_path, capsys)
    assert line.startswith("FAIL groups_missing resistors at (0.345, 2.000) um")
    assert "0 gates, 6 resistor units, 0 MiM units and 0 PNP units" in line


def test_gate_under_resistor_marker_fails(tmp_path, capsys):
    # Mark the first gate of the pair as a resistor body
    sheet, top, groups = layouts.clean_pair()
    sheet.box(top, "poly_resistor", layouts.END, 0, layouts.END + layouts.LENGTH, layouts.WIDTH)
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith("FAIL device_unassigned pair at (0.575, 0.500) um")
    assert "under the poly resistor marker" in line


# Gate bars: A's first finger in the first island spans x = 1.15 um to 1.30 um

def test_gate_bar_without_metal_contact_fails(tmp_path, capsys):
    # The upper bar with its finger's stub above the island spans (1.090, 1.000) to (1.360, 1.600) um
    line, _output = single_failure(layouts.bare_gate_bar(), tmp_path, capsys)
    assert line.startswith("FAIL gate_bar_open pair at (1.225, 1.300) um")
    assert "a gate bar of the gate on GA between DA and SA reaches no metal 1 through contacts" in line


def test_gate_bars_on_two_metal_nets_fail(tmp_path, capsys):
    line, _output = single_failure(layouts.split_gate_strip(), tmp_path, capsys)
    assert line.startswith("FAIL gate_bar_open pair at (1.225, 0.500) um")
    assert "reach metal 1 on 2 nets that metal does not join" in line


def test_gate_bars_on_metal_without_the_gate_label_fail(tmp_path, capsys):
    line, _output = single_failure(layouts.gate_labelled_on_li(), tmp_path, capsys)
    assert line.startswith("FAIL gate_bar_open pair at (1.225, 0.500) um")
    assert "reach metal 1 on a net of no label, not on GA" in line


# MiM groups: top plates 4 um square at a 6 um pitch from (0, 0), a 4 x 4 array of C1 and C2 in rows
# ABBA and BAAB inside a ring of dummies, C1 at place (1, 1)

@pytest.mark.parametrize("members", [
    [{"top": "C1_TOP"}, {"top": "C2_TOP"}],
    [{"top": "C1_TOP", "bottom": "CB"}, {"top": "C2_TOP", "bottom": "CB"}],
])
def test_clean_mim_array_passes_at_hand_centroid(members, tmp_path, capsys):
    # Expect both capacitors at the centre of the 6 x 6 array, 2.5 pitches plus half a plate
    sheet, top, _groups = layouts.mim_array()
    code, output = run_case((sheet, top, {top: {"pair": members}}), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []
    terminals = ["top C1_TOP", "top C2_TOP"] if len(members[0]) == 1 else [
        "top C1_TOP bottom CB", "top C2_TOP bottom CB"]
    assert (f"mim group pair: {terminals[0]} at (17.0000, 17.0000), {terminals[1]} at (17.0000, 17.0000) um,"
            " 8/8 units, 1 arrays") in output
    assert "mim: ring closed" in output


@pytest.mark.parametrize("order, place", [("C1 first", "(17.005, 17.000)"), ("C2 first", "(17.000, 17.000)")])
def test_mim_centroid_one_step_apart_fails_in_both_orders(order, place, tmp_path, capsys):
    # Move C1's unit at (1, 1) 40 nm right, so C1's centroid of eight units moves one 5 nm step
    sheet, top, _groups = layouts.mim_array(moves={(1, 1): (40, 0)})
    members = layouts.CAPACITORS["pair"]
    groups = {top: {"pair": members if order == "C1 first" else members[::-1]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith(f"FAIL centroid_apart mim at {place} um")
    assert "5 nm apart" in line


@pytest.mark.parametrize("order, place", [("C1 first", "(17.005, 17.000)"), ("C2 first", "(17.000, 17.010)")])
def test_mim_centroids_apart_report_the_worst_in_both_orders(order, place, tmp_path, capsys):
    # Move C1 5 nm right and C2 10 nm up, so the worst spread is 10 nm in y
    sheet, top, _groups = layouts.mim_array(moves={(1, 1): (40, 0), (2, 1): (0, 80)})
    members = layouts.CAPACITORS["pair"]
    groups = {top: {"pair": members if order == "C1 first" else members[::-1]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith(f"FAIL centroid_apart mim at {place} um")
    assert "10 nm apart" in line


def test_mim_centroid_off_grid_fails(tmp_path, capsys):
    # Move every unit 1 nm right and up, so the common centroid leaves the grid
    line, _output = single_failure(layouts.mim_array(shift=1), tmp_path, capsys)
    assert line.startswith("FAIL centroid_off_grid mim at (17.001, 17.001) um")


@pytest.mark.parametrize("pattern, centroid, place", [
    (["DDDDDD", "AABBAD", "DBAABD", "DABBAD", "DBAABD", "DDDDDD"], "(15.333, 16.000)", "(2.000, 8.000)"),
    (["DDDDDD", "DABBAD", "DBAABD", "DABBAD", "DBAABD", "DDDADD"], "(17.333, 18.667)", "(20.000, 32.000)"),
])
def test_mim_member_in_dummy_ring_fails(pattern, centroid, place, tmp_path, capsys):
    # Make a ring unit on the left or on the top a ninth unit of C1, which moves C1's centroid
    # by 2/3 of a pitch in x or y and 1/3 in the other, and whose image is a dummy
    code, output = run_case(layouts.mim_array(pattern), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert [line.split(":")[0] for line in found] == [f"FAIL centroid_apart mim at {centroid} um",
                                                      f"FAIL partner_not_image mim at {place} um",
                                                      f"FAIL dummy_missing mim at {place} um"]
    assert "1666.67 nm apart" in found[0]
    assert "land on a place of no member and top C2_TOP" in found[1]
    assert "top C1_TOP" in found[2]


@pytest.mark.parametrize("order", ["C1 first", "C2 first"])
def test_mim_partner_not_image_fails_in_both_orders(order, tmp_path, capsys):
    # Give the first row of C1 and C2 the second row's order, which keeps both centroids at the centre
    # while C1's units at (2, 1) and (3, 1) turn onto C1's own units at (3, 4) and (2, 4)
    sheet, top, _groups = layouts.mim_array(["DDDDDD", "DBAABD", "DBAABD", "DABBAD", "DBAABD", "DDDDDD"])
    members = layouts.CAPACITORS["pair"]
    groups = {top: {"pair": members if order == "C1 first" else members[::-1]}}
    code, output = run_case((sheet, top, groups), tmp_path, capsys)
    assert code == 1
    found = sorted(failures(output))
    assert [line.split(":")[0] for line in found] == ["FAIL partner_not_image mim at (14.000, 8.000) um",
                                                      "FAIL partner_not_image mim at (8.000, 8.000) um"]
    assert "units of top C1_TOP land on its own units and top C2_TOP" in found[0]
    assert "units of top C2_TOP land on its own units and top C1_TOP" in found[1]


def test_mim_images_on_two_other_members_fail(tmp_path, capsys):
    # Turn C2's unit at (1, 2) into the lone unit of a third member C3, so that C1's unit at (4, 3)
    # turns onto C3 and its other units onto C2
    sheet, top, _groups = layouts.mim_array(["DDDDDD", "DABBAD", "DXAABD", "DABBAD", "DBAABD", "DDDDDD"])
    members = [*layouts.CAPACITORS["pair"], {"top": "C3_TOP"}]
    code, output = run_case((sheet, top, {top: {"pair": members}}), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert [line.split(" at ")[0] for line in found] == ["FAIL centroid_apart mim", "FAIL partner_not_image mim"]
    assert found[1].startswith("FAIL partner_not_image mim at (26.000, 20.000) um")
    assert "units of top C1_TOP land on top C2_TOP and top C3_TOP" in found[1]


def test_mim_ring_with_empty_place_fails(tmp_path, capsys):
    # Leave the ring unit at (0, 1) out
    line, _output = single_failure(layouts.mim_array([
        "DDDDDD", ".ABBAD", "DBAABD", "DABBAD", "DBAABD", "DDDDDD"]), tmp_path, capsys)
    assert line.startswith("FAIL dummy_missing mim at (2.000, 8.000) um")
    assert "has no unit here" in line


def test_mim_dummy_on_member_top_fails(tmp_path, capsys):
    # Put both plates of the ring unit at (5, 2) on C1_TOP
    line, _output = single_failure(layouts.mim_array([
        "DDDDDD", "DABBAD", "DBAABT", "DABBAD", "DBAABD", "DDDDDD"]), tmp_path, capsys)
    assert line.startswith("FAIL dummy_tied mim at (32.000, 14.000) um")
    assert "top plate is on C1_TOP" in line


def test_mim_dummies_on_ground_pass_when_members_share_it(tmp_path, capsys):
    # Put the members' bottom plates on VSS, the net of the dummies' plates and of the substrate
    code, output = run_case(layouts.mim_array(bottom="VSS"), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []


def test_mim_units_in_no_group_fail(tmp_path, capsys):
    # Put four units of C3 inside the array, where they are no ring dummies. They stand in two
    # half-turn pairs, so that C1 and C2 stay each other's images with one centroid.
    code, output = run_case(layouts.mim_array([
        "DDDDDD", "DXAXBD", "DBABAD", "DBABAD", "DAXBXD", "DDDDDD"]), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    places = ["(8.000, 8.000)", "(14.000, 26.000)", "(20.000, 8.000)", "(26.000, 26.000)"]
    assert [line.split(":")[0] for line in found] == [f"FAIL device_unassigned mim at {place} um" for place in places]
    assert all("top plate C3_TOP" in line and "lies in no dummy ring" in line for line in found)


def test_mim_dummy_is_never_a_member(tmp_path, capsys):
    # Declare a member by the dummies' top net, whose units have both plates on it
    sheet, top, _groups = layouts.mim_array()
    line, _output = single_failure((sheet, top, {top: {"pair": [{"top": "VSS"}, {"top": "C2_TOP"}]}}),
                                   tmp_path, capsys)
    assert line.startswith("FAIL member_missing mim") and "top VSS matches no MiM unit" in line


def test_mim_units_without_groups_fail(tmp_path, capsys):
    sheet, top, _groups = layouts.mim_array()
    line, _output = single_failure((sheet, top, {}), tmp_path, capsys)
    assert line.startswith("FAIL groups_missing mim at (2.000, 2.000) um")
    assert "36 MiM units" in line


# PNP groups: 3.4 um emitters at an 8 um pitch from (0, 0), E1 at place (2, 2) and E8 around it

@pytest.mark.parametrize("members", [
    [{"emitter": "E1"}, {"emitter": "E8"}],
    [{"emitter": "E1", "base": "B", "collector": "VSS"}, {"emitter": "E8", "base": "B", "collector": "VSS"}],
])
def test_clean_pnp_array_passes_at_hand_centroid(members, tmp_path, capsys):
    # Expect both emitters at the centre of the 5 x 5 array, two pitches plus half an emitter
    sheet, top, _groups = layouts.pnp_array()
    code, output = run_case((sheet, top, {top: {"ratio": members}}), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []
    terminals = ["emitter E1", "emitter E8"] if len(members[0]) == 1 else [
        "emitter E1 base B collector VSS", "emitter E8 base B collector VSS"]
    assert (f"pnp group ratio: {terminals[0]} at (17.7000, 17.7000), {terminals[1]} at (17.7000, 17.7000) um,"
            " 1/8 units, 1 arrays") in output
    assert "pnp: ring closed" in output


@pytest.mark.parametrize("order, place", [("E1 first", "(17.705, 17.700)"), ("E8 first", "(17.700, 17.700)")])
def test_pnp_centroid_one_step_apart_fails_in_both_orders(order, place, tmp_path, capsys):
    # Move E1's one unit 5 nm right
    sheet, top, _groups = layouts.pnp_array(moves={(2, 2): (5, 0)})
    members = layouts.BIPOLARS["ratio"]
    groups = {top: {"ratio": members if order == "E1 first" else members[::-1]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith(f"FAIL centroid_apart pnp at {place} um")
    assert "5 nm apart" in line


@pytest.mark.parametrize("order, place", [("E1 first", "(17.710, 17.700)"), ("E8 first", "(17.700, 17.705)")])
def test_pnp_centroids_apart_report_the_worst_in_both_orders(order, place, tmp_path, capsys):
    # Move E1 10 nm right and one unit of E8 40 nm up, which moves E8 5 nm: the worst is 10 nm in x
    sheet, top, _groups = layouts.pnp_array(moves={(2, 2): (10, 0), (1, 1): (0, 40)})
    members = layouts.BIPOLARS["ratio"]
    groups = {top: {"ratio": members if order == "E1 first" else members[::-1]}}
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith(f"FAIL centroid_apart pnp at {place} um")
    assert "10 nm apart" in line


def test_pnp_centroid_off_grid_fails(tmp_path, capsys):
    # Move every unit 1 nm right and up, so the common centroid leaves the grid
    line, _output = single_failure(layouts.pnp_array(shift=1), tmp_path, capsys)
    assert line.startswith("FAIL centroid_off_grid pnp at (17.701, 17.701) um")


@pytest.mark.parametrize("pattern, centroid, place", [
    (["DDDDD", "D888D", "1818D", "D888D", "DDDDD"], "(9.700, 17.700)", "(1.700, 17.700)"),
    (["DDDDD", "D888D", "D818D", "D888D", "DD1DD"], "(17.700, 25.700)", "(17.700, 33.700)"),
])
def test_pnp_member_in_dummy_ring_fails(pattern, centroid, place, tmp_path, capsys):
    # Make a ring unit on the left or on the top a unit of E1, which also moves E1's centroid 8 um
    code, output = run_case(layouts.pnp_array(pattern), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert [line.split(":")[0] for line in found] == [f"FAIL centroid_apart pnp at {centroid} um",
                                                      f"FAIL dummy_missing pnp at {place} um"]
    assert "8000 nm apart" in found[0]
    assert "emitter E1" in found[1]


def test_pnp_ring_with_empty_place_fails(tmp_path, capsys):
    # Leave the ring unit at (0, 2) out
    line, _output = single_failure(layouts.pnp_array([
        "DDDDD", "D888D", ".818D", "D888D", "DDDDD"]), tmp_path, capsys)
    assert line.startswith("FAIL dummy_missing pnp at (1.700, 17.700) um")
    assert "has no unit here" in line


def test_pnp_dummy_on_member_emitter_fails(tmp_path, capsys):
    # Put the emitter and the base of the ring unit at (4, 2) on E1
    line, _output = single_failure(layouts.pnp_array([
        "DDDDD", "D888D", "D818T", "D888D", "DDDDD"]), tmp_path, capsys)
    assert line.startswith("FAIL dummy_tied pnp at (33.700, 17.700) um")
    assert "base is on E1" in line


@pytest.mark.parametrize("pattern, base", [
    (["DDDDD", "D888D", "D818W", "D888D", "DDDDD"], "B"),
    (layouts.PNP_PATTERN, "VSS"),
])
def test_pnp_dummies_on_member_base_or_ground_pass(pattern, base, tmp_path, capsys):
    # Accept a dummy whose emitter sits on its base, the members' base, and dummies on ground
    code, output = run_case(layouts.pnp_array(pattern, base=base), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []


TWO_RINGS = ["DDDDDDD", "DDDDDDD", "DD888DD", "DD818DD", "DD888DD", "DDDDDDD", "DDDDDDD"]


def test_pnp_array_with_two_dummy_rings_passes(tmp_path, capsys):
    # Take a whole second ring of dummies into the ring, as pnp_array_max draws it
    code, output = run_case(layouts.pnp_array(TWO_RINGS), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []
    assert "emitter E1 at (25.7000, 25.7000), emitter E8 at (25.7000, 25.7000) um" in output


def test_second_ring_with_a_unit_in_no_group_fails(tmp_path, capsys):
    # Put a unit of E9 in the second ring, which then is no dummy ring, so its dummies fail too
    pattern = list(TWO_RINGS)
    pattern[1] = "DXDDDDD"
    code, output = run_case(layouts.pnp_array(pattern), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert len(found) == 16
    assert all(line.startswith("FAIL device_unassigned pnp at") for line in found)
    assert sum("emitter E9" in line for line in found) == 1


def test_pnp_unit_in_no_group_fails(tmp_path, capsys):
    # Put a unit of E9 and a dummy in place of two opposite units of E8, where they are no ring dummies
    code, output = run_case(layouts.pnp_array([
        "DDDDD", "D888D", "DX1DD", "D888D", "DDDDD"]), tmp_path, capsys)
    assert code == 1
    found = failures(output)
    assert [line.split(":")[0] for line in found] == ["FAIL device_unassigned pnp at (9.700, 17.700) um",
                                                      "FAIL device_unassigned pnp at (25.700, 17.700) um"]
    assert "emitter E9" in found[0] and "emitter VSS" in found[1]


def test_pnp_dummy_is_never_a_member(tmp_path, capsys):
    # Declare a member by the dummies' emitter net, which is also their base
    sheet, top, _groups = layouts.pnp_array()
    line, _output = single_failure((sheet, top, {top: {"ratio": [{"emitter": "VSS"}, {"emitter": "E8"}]}}),
                                   tmp_path, capsys)
    assert line.startswith("FAIL member_missing pnp") and "emitter VSS matches no PNP unit" in line


def test_pnp_units_without_groups_fail(tmp_path, capsys):
    sheet, top, _groups = layouts.pnp_array()
    line, _output = single_failure((sheet, top, {}), tmp_path, capsys)
    assert line.startswith("FAIL groups_missing pnp at (1.700, 1.700) um")
    assert "25 PNP units" in line


@pytest.mark.parametrize("what, words", [
    ("implant", "no p+ emitter inside one n-well"),
    ("tap", "n-taps on 0 nets"),
])
def test_pnp_unit_without_implant_or_base_fails(what, words, tmp_path, capsys):
    # Draw the ring unit at (0, 0) without its emitter's p+ implant or without its n-tap
    line, output = single_failure(layouts.pnp_array(broken=(0, 0, what)), tmp_path, capsys)
    assert line.startswith("FAIL device_unassigned pnp at (1.700, 1.700) um")
    assert words in line
    assert "pnp: groups not checked" in output


def test_gate_in_pnp_emitter_fails(tmp_path, capsys):
    # Cross the ring unit at (2, 0) with poly, which would make its emitter the sides of a gate
    sheet, top, groups = layouts.pnp_array()
    sheet.box(top, "poly", 17000, -200, 17150, 3600)
    line, _output = single_failure((sheet, top, groups), tmp_path, capsys)
    assert line.startswith("FAIL device_unassigned pnp at (17.075, 1.700) um")
    assert "under the PNP marker is no transistor" in line


# Singles: lone devices that match nothing, each declared by one member

START = {"start": {"gate": "GS", "drain": "D"}}


def test_lone_transistor_declared_single_passes(tmp_path, capsys):
    code, output = run_case(layouts.lone_devices(), tmp_path, capsys, singles={"lone": START})
    assert code == 0
    assert failures(output) == []
    assert "lone single start: gate GS between D and S, 1 gates" in output
    assert "lone: ring closed" in output


def test_lone_transistor_with_shorted_end_dummies_passes(tmp_path, capsys):
    # Let a single's island end in dummies whose drain and source are one net, as the bias's cells draw them
    code, output = run_case(layouts.lone_devices((layouts.LONE_WITH_DUMMIES,)), tmp_path, capsys,
                            singles={"lone": START})
    assert code == 0
    assert "lone single start: gate GS between D and S, 1 gates" in output


def test_lone_transistor_not_declared_fails(tmp_path, capsys):
    # Declare the first of two lone transistors, so that the second fails, although it ends its island.
    # Its island starts at x = 2.15 um and its finger at 2.65 um.
    line, _output = single_failure(layouts.lone_devices((layouts.LONE, layouts.SECOND)), tmp_path, capsys,
                                   singles={"lone": START})
    assert line.startswith("FAIL device_unassigned lone at (2.725, 0.500) um")
    assert "gate on GS between DX and S is in no group, is no single" in line


def test_single_matching_no_device_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.lone_devices(), tmp_path, capsys,
                                   singles={"lone": {"start": {"gate": "S"}}})
    assert line.startswith("FAIL member_missing lone")
    assert "single start gate S matches no gate" in line


def test_single_of_two_devices_fails(tmp_path, capsys):
    # Declare by the gate alone, which both lone transistors share
    line, _output = single_failure(layouts.lone_devices((layouts.LONE, layouts.SECOND)), tmp_path, capsys,
                                   singles={"lone": {"start": {"gate": "GS"}}})
    assert line.startswith("FAIL member_ambiguous lone")
    assert "gate GS between D and S; gate GS between DX and S" in line


def test_single_on_unlabelled_net_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.lone_devices(), tmp_path, capsys,
                                   singles={"lone": {"start": {"gate": "GQ"}}})
    assert line.startswith("FAIL net_unlabelled lone")
    assert "single start declares gate GQ, which no label names" in line


def test_group_member_declared_single_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.clean_pair(), tmp_path, capsys,
                                   singles={"pair": {"stray": {"gate": "GA"}}})
    assert line.startswith("FAIL member_overlap pair")
    assert "single stray gate GA shares 4 gates with member gate GA" in line


def test_two_singles_on_one_device_fail(tmp_path, capsys):
    # Expect the later of the two in the declaration file, which sorts its keys, to fail
    singles = {"lone": {"start": {"gate": "GS"}, "sense": {"drain": "D"}}}
    line, _output = single_failure(layouts.lone_devices(), tmp_path, capsys, singles=singles)
    assert line.startswith("FAIL member_overlap lone")
    assert "single start gate GS shares a gate with single sense" in line


def test_mim_plate_declared_single_passes(tmp_path, capsys):
    # Draw one MiM unit alone in its ring, as the compensation capacitor stands
    sheet, top, _groups = layouts.mim_array(["A"])
    singles = {top: {"compensation": {"top": "C1_TOP", "bottom": "CB"}}}
    code, output = run_case((sheet, top, {}), tmp_path, capsys, singles=singles)
    assert code == 0
    assert failures(output) == []
    assert "mim single compensation: capacitor from C1_TOP to CB, 1 units" in output


def test_mim_plate_without_declaration_fails(tmp_path, capsys):
    sheet, top, _groups = layouts.mim_array(["A"])
    line, _output = single_failure((sheet, top, {}), tmp_path, capsys)
    assert line.startswith("FAIL groups_missing mim")
    assert "declares no matched group or single" in line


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


@pytest.mark.parametrize("case", ["ring_tied_through_li", "ring_labelled_on_li"])
def test_ring_tied_through_li_only_fails(case, tmp_path, capsys):
    # The ring's metal 1 spans (-1.910, -1.910) to (17.310, 3.410) um and reaches no VSS label through metal
    line, output = single_failure(getattr(layouts, case)(), tmp_path, capsys)
    assert line.startswith("FAIL ring_not_tied pair at (7.700, 0.750) um")
    assert "the ring's metal 1 reaches no label through metal, not VSS" in line
    assert "on VSS through metal" not in output


def test_unstrapped_stretch_just_past_reach_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.unstrapped_stretch(2060), tmp_path, capsys)
    assert line.startswith("FAIL ring_unstrapped pair")


def test_unstrapped_stretch_within_reach_passes(tmp_path, capsys):
    code, output = run_case(layouts.unstrapped_stretch(1700), tmp_path, capsys)
    assert code == 0
    assert "on VSS through metal" in output


def test_ring_with_two_holes_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.split_ring(), tmp_path, capsys)
    assert line.startswith("FAIL ring_holes pair") and "2 holes" in line


# Inputs

def test_unknown_layer_fails(tmp_path, capsys):
    line, _output = single_failure(layouts.unknown_layer(), tmp_path, capsys)
    assert line.startswith("FAIL unknown_layer pair at (0.050, 0.050) um: layer 81/4")


@pytest.mark.parametrize("layer, words", [("pnp_marker", None), ("capm", "no metal 3 under all of it")])
def test_mim_and_pnp_layers_are_known(layer, words, tmp_path, capsys):
    # Draw the layer alone in an empty spot of the pair; a top plate alone is no capacitor unit
    sheet, top, groups = layouts.clean_pair()
    sheet.box(top, layer, 0, 2000, 100, 2100)
    code, output = run_case((sheet, top, groups), tmp_path, capsys)
    assert "unknown_layer" not in output
    if words is None:
        assert code == 0
        return
    [line] = failures(output)
    assert line.startswith("FAIL device_unassigned pair at (0.050, 2.050) um") and words in line


def test_low_threshold_marker_is_known(tmp_path, capsys):
    # Cover the lone transistor with LVTN (125/44), as Magic writes it over the lvt fets
    code, output = run_case(layouts.lone_devices(lvtn=True), tmp_path, capsys, singles={"lone": START})
    assert code == 0
    assert "unknown_layer" not in output


@pytest.mark.parametrize("layer", ["poly_resistor", "urpm", "rpm"])
def test_resistor_layers_are_known(layer, tmp_path, capsys):
    # Draw the layer where the unknown one lies in the case above
    sheet, top, groups = layouts.clean_pair()
    sheet.box(top, layer, 0, 0, 100, 100)
    code, output = run_case((sheet, top, groups), tmp_path, capsys)
    assert code == 0
    assert failures(output) == []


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
    ("unknown_terminal.yaml", ["key bulk", "not one of"]),
    ("no_cells.yaml", ["the one key cells"]),
    ("mixed_terminals.yaml", ["member", "mixes transistor terminals gate and resistor terminals plus"]),
    ("mixed_kinds.yaml", ["group pair mixes transistor and resistor members"]),
    ("mixed_capacitor_terminals.yaml", ["mixes transistor terminals gate and capacitor terminals top"]),
    ("mixed_bipolar_terminals.yaml", ["mixes resistor terminals minus and bipolar terminals emitter"]),
    ("mixed_array_kinds.yaml", ["group pair mixes capacitor and bipolar members"]),
    ("mixed_bipolar_kinds.yaml", ["group pair mixes resistor and bipolar members"]),
    ("no_such_file.yaml", ["not found"]),
    ("singles_list.yaml", ["cell pair", "key singles is not a mapping of singles"]),
    ("singles_empty.yaml", ["cell pair", "key singles is not a mapping of singles"]),
    ("singles_mixed.yaml", ["single start", "mixes transistor terminals gate and capacitor terminals top"]),
    ("singles_no_terminal.yaml", ["single start", "not a mapping of terminals to nets"]),
    ("unknown_declaration.yaml", ["cell pair", "key dummies", "not one of ['groups', 'singles']"]),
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


# A block's top: the cells' groups and the layout key's groups and singles

PAIR_ENTRY = ("{primitive: diff_pair, common: source, finger_width: 1.0, length: 0.15, fingers: 2,"
              " groups: {pair: [{gate: GA}, {gate: GB}]}}")
RING_ENTRY = "{primitive: guard_ring, nwell: false, width: 5.0, height: 5.0}"


def write_block(tmp_path, cells):
    """Write a configuration of the library cells and the block toy's sizing file in tmp_path."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "sizing").mkdir()
    listed = ", ".join(f'"{cell}"' for cell in cells)
    (tmp_path / "signoff" / "toy.toml").write_text(f'[library]\ncells = [{listed}]\nlayout = "gds/{{cell}}.gds"\n')
    (tmp_path / "sizing" / "toy.yaml").write_text(
        "kit: sky130A\nblock: toy\n"
        f"cells:\n  pair: {PAIR_ENTRY}\n  plain_ring: {RING_ENTRY}\n"
        "layout:\n  lone:\n    singles:\n      start: {gate: GS, drain: D}\n")


def test_block_top_gathers_groups_and_layout(tmp_path, monkeypatch):
    # Expect the pair's groups for the pair, and for the top also the lone cell's single
    write_block(tmp_path, ["toy", "pair"])
    monkeypatch.chdir(tmp_path)
    jobs = load_config("signoff/toy.toml")
    print(jobs)
    pair = {"groups": {"pair": [{"gate": "GA"}, {"gate": "GB"}]}, "singles": {}}
    lone = {"groups": {}, "singles": {"start": {"gate": "GS", "drain": "D"}}}
    assert jobs == [("toy", Path("gds/toy.gds"), {"pair": pair, "lone": lone}),
                    ("pair", Path("gds/pair.gds"), {"pair": pair})]


@pytest.mark.parametrize("cell", ["lone", "other"])
def test_cell_neither_sized_nor_block_fails(cell, tmp_path, monkeypatch):
    # Name a cell of the layout key alone, and a cell of no entry at all
    write_block(tmp_path, ["toy", cell])
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CheckError) as error:
        load_config("signoff/toy.toml")
    print(error.value)
    assert str(error.value) == f"cell {cell} of signoff/toy.toml has no entry in sizing/toy.yaml"


@pytest.mark.parametrize("cells", [("pair", "lone"), ("pair",)])
def test_block_top_checks_its_cells(cells, tmp_path, monkeypatch, capsys):
    # Place the pair and the lone transistor in the block's own ring, or the pair alone
    write_block(tmp_path, ["toy"])
    sheet = layouts.pair_cell(layouts.Sheet())
    layouts.lone_devices(sheet=sheet)
    for index, cell in enumerate(cells):
        sheet.place("toy", cell, 0, 8000 * index)
    layouts.ring(sheet, "toy", -3000, -3000, 20000, 14000)
    (tmp_path / "gds").mkdir()
    sheet.write(tmp_path / "gds" / "toy.gds")
    monkeypatch.chdir(tmp_path)
    code = main(["signoff/toy.toml"])
    output = capsys.readouterr().out
    print(output)
    assert "toy: ring closed" in output
    assert "pair group pair:" in output
    if "lone" in cells:
        assert code == 0
        assert "lone single start: gate GS between D and S, 1 gates" in output
    else:
        assert code == 1
        assert [line.split(":")[0] for line in failures(output)] == ["FAIL cell_missing lone"]
