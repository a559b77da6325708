"""Schematic check of the hand analysis on the mixer's template: its rules, its committed results and a live run.

The committed results file clarm/analysis/data/schematic.csv comes from
make sizing-check, which takes about eight minutes on six cores. These
tests render the mixer's template, check the edits that put ammeters and
offsets into it, run its operating point at tt live, which takes seconds,
and read the two-tone figures from the committed file.
"""

import re
import shutil

import pytest

from clarm import results, sizing
from clarm.analysis import budgets
from clarm.analysis.design import table_design
from clarm.analysis.devices import DeviceTable
from clarm.results import CheckError
from clarm.study import runs, schematic
from conftest import ROOT

CLEAN = {"input_ua": 400.0, "quasi_ua": 339.0, "follower_ua": 560.0, "sink_ua": 160.0, "switch_ua": 125.0,
         "gain_db": 9.0}


def shifted(key, share=None, decibels=None):
    """CLEAN with one figure moved by a share of itself or by some dB."""
    figures = dict(CLEAN)
    figures[key] = figures[key] * (1 + share) if share is not None else figures[key] + decibels
    return figures


@pytest.mark.parametrize("key", ["input_ua", "quasi_ua", "follower_ua", "sink_ua", "switch_ua"])
@pytest.mark.parametrize("share, flagged", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_current_tolerance_in_both_orders(key, share, flagged):
    # Put the hand's current a share off the schematic's, once by moving the hand's and once the schematic's
    moved_schematic = dict(CLEAN, **{key: CLEAN[key] / (1 + share)})
    for hand, found in ((shifted(key, share), CLEAN), (CLEAN, moved_schematic)):
        lines = schematic.disagreements(hand, found)
        print(f"{key} {share:+.4f}: {lines}")
        assert bool(lines) == flagged


@pytest.mark.parametrize("decibels, flagged", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_gain_tolerance_in_both_orders(decibels, flagged):
    for hand, found in ((shifted("gain_db", decibels=decibels), CLEAN), (CLEAN, shifted("gain_db", decibels=decibels))):
        lines = schematic.disagreements(hand, found)
        print(f"gain {decibels:+.2f} dB: {lines}")
        assert bool(lines) == flagged


def test_results_of_another_sizing_file_are_refused(tmp_path):
    other = tmp_path / "mixer.yaml"
    other.write_text((ROOT / "sizing" / "mixer.yaml").read_text() + "# changed\n")
    with pytest.raises(results.CheckError, match="belongs to another"):
        results.read_schematic(sizing_path=other)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no sizing digest"),
    (lambda lines: lines[:2] + ["corner,figure,value"] + lines[3:], "no header"),
    (lambda lines: lines + ["tt,gain_db,9.0,nine"], "unparsed line"),
    (lambda lines: lines + ["tt,gain_db,9.0,nan"], "not finite"),
])
def test_garbled_results_are_refused(tmp_path, edit, message):
    lines = schematic.RESULTS.read_text().splitlines()
    garbled = tmp_path / "schematic.csv"
    garbled.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(results.CheckError, match=message):
        results.read_schematic(garbled)


def test_missing_results_are_refused(tmp_path):
    with pytest.raises(results.CheckError, match="missing"):
        results.read_schematic(tmp_path / "schematic.csv")


def test_template_holds_no_ideal_element():
    # Hold every line of the mixer's subcircuit to a kit device or a subcircuit of the project
    _head, lines, _tail = schematic.split_mixer(schematic.template_text())
    elements = [line for line in lines[1:-1] if line.strip() and not line.startswith("*")]
    ideal = [line for line in elements if line[:1].upper() != "X"]
    print(f"{len(elements)} elements in the mixer, {len(ideal)} not instances")
    assert elements and not ideal
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in elements)


def test_instance_count_by_part_adds_up():
    text = schematic.template_text()
    counts = schematic.part_counts(text)
    for part, count in counts.items():
        print(f"{part}: {count}")
    assert all(count > 0 for count in counts.values())
    assert sum(counts.values()) == runs_count(text)


def runs_count(text):
    from clarm.netlist.render import instance_count
    return instance_count([text])


def test_part_of_an_unknown_instance_is_refused():
    text = schematic.template_text().replace("XQUAD LO_NG", "XSTRAY LO_NG")
    with pytest.raises(CheckError, match="XSTRAY of the mixer belongs to no part"):
        schematic.part_counts(text)


def test_probes_and_offsets_go_in():
    text = schematic.probed(schematic.template_text(), budgets.FIXED_OFFSETS)
    _head, lines, _tail = schematic.split_mixer(text)
    names = {line.split()[0] for line in lines if line[:1] and line[:1] in "VR"}
    print(sorted(names))
    assert {f"V{name.upper()}" for name in schematic.AMMETERS} <= names
    assert {"VLO_OFFSET", "VINPUT_OFFSET", "RLOAD_SHARE"} <= names
    assert any(line.startswith("XQUASI_P_0 QUASI_DRAIN_P ") for line in lines)


@pytest.mark.parametrize("line", ["XSINKS SINK_GATE TAIL_P TAIL_N", "XRLO_P LO_PG LOB", "XFOLLOWER_N_0 VSS"])
def test_a_probe_without_its_line_is_refused(line):
    # Rename the line's instance so that its edit cannot find it
    text = schematic.template_text().replace(line, "XMOVED" + line[line.index(" "):])
    with pytest.raises(CheckError):
        schematic.probed(text, budgets.FIXED_OFFSETS)


def point(**changes):
    figures = {f"{name}_a": 1e-4 for name in schematic.AMMETERS}
    figures["tail_p_v"] = 0.5
    figures.update(changes)
    return figures


@pytest.mark.parametrize("tail, live", [(0.2001, True), (0.1999, False), (0.8999, True), (0.9001, False)])
def test_tail_bounds_of_a_live_point(tail, live):
    if live:
        schematic.live(point(tail_p_v=tail))
    else:
        with pytest.raises(CheckError, match="tail node"):
            schematic.live(point(tail_p_v=tail))


@pytest.mark.parametrize("name", ["quasi_n", "sink_p"])
def test_a_branch_of_the_wrong_sign_is_refused(name):
    with pytest.raises(CheckError, match=name):
        schematic.live(point(**{f"{name}_a": -1e-4}))


@pytest.mark.parametrize("share, same", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_two_tone_run_on_the_operating_point(share, same):
    # Move the two-tone run's supply current a share off the operating point's
    if same:
        schematic.same_point(2.6e-3, 2.6 * (1 + share), "run")
    else:
        with pytest.raises(CheckError, match="another point|against the operating point"):
            schematic.same_point(2.6e-3, 2.6 * (1 + share), "run")


@pytest.fixture(scope="module")
def live_tt(tmp_path_factory):
    """The tt operating point of the mixer's template, run now."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    table = DeviceTable.load(schematic.TABLE)
    mixer = table_design(table)
    header = runs.model_header(*budgets.CORNERS["tt"])
    print("\nrunning the tt operating point of the mixer's template")
    raw = schematic.run_operating_point(tmp_path_factory.mktemp("op"), header,
                                        schematic.probed(schematic.template_text()), schematic.guides(table, mixer, "tt"))
    figures = schematic.branch_figures(raw)
    figures.pop("tail_v")
    return figures, schematic.hand_figures(table, mixer, "tt")


def test_committed_results_match_a_live_operating_point(live_tt):
    # Hold the committed schematic currents to the live run, so the file is of this design and these models
    found = results.read_schematic()
    for key, value in live_tt[0].items():
        committed = found[("tt", key)][1]
        print(f"{key}: live {value:.3f}, committed {committed:.3f}")
        assert value == pytest.approx(committed, rel=2e-3)


@pytest.mark.xfail(strict=True, reason="clarm:miss:test_template_currents, the template's quasi device carries 5.8 % "
                                       "less, its follower 7.9 % less and its switches 5.1 % more than the hand's at tt")
def test_template_branch_currents_match_the_hand_at_tt(live_tt):
    # Hold every branch current of the live run within 5 % of the hand model's at tt
    found, hand = live_tt
    lines = schematic.disagreements({key: hand[key] for key in found}, found)
    for line in lines:
        print(line)
    assert not lines


@pytest.mark.xfail(strict=True, reason="clarm:miss:test_hand_matches_schematic, the hand model's gain is far above "
                                       "the schematic's at tt (design review DR20)")
def test_hand_matches_schematic_at_tt(live_tt):
    # Compare the hand's gain with the committed two-tone run
    found = results.read_schematic()
    hand = {key: found[("tt", key)][0] for key in (*live_tt[0], "gain_db")}
    schematic_figures = {**live_tt[0], "gain_db": found[("tt", "gain_db")][1]}
    lines = schematic.disagreements(hand, schematic_figures)
    for line in lines:
        print(line)
    assert not lines
