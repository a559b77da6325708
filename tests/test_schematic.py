"""Schematic check of the hand analysis: its comparison rule, its committed results and a live run.

The committed results file clarm/analysis/data/schematic.csv comes from
make sizing-check, which takes about four minutes on six cores. These tests
rebuild the study cell at tt from the sizing file and run its operating
point live, which takes seconds, and read the two-tone figures from the
committed file.
"""

import shutil

import pytest

from clarm import results, sizing
from clarm.analysis import budgets
from clarm.study import runs, schematic
from conftest import ROOT

CLEAN = {"input_ua": 400.0, "quasi_ua": 339.0, "follower_ua": 560.0, "switch_ua": 125.0, "gain_db": 9.0}


def shifted(key, share=None, decibels=None):
    """CLEAN with one figure moved by a share of itself or by some dB."""
    figures = dict(CLEAN)
    figures[key] = figures[key] * (1 + share) if share is not None else figures[key] + decibels
    return figures


@pytest.mark.parametrize("key", ["input_ua", "quasi_ua", "follower_ua", "switch_ua"])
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


@pytest.fixture(scope="module")
def live_tt(tmp_path_factory):
    """The tt study cell's operating point, run now."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    document = sizing.read_yaml(schematic.SIZING, "sizing file")
    cell, currents = schematic.corner_cell(document, "tt")
    section, resistor_corner, supply, temperature = budgets.CORNERS["tt"]
    header = runs.model_header(section, resistor_corner, supply, temperature)
    library = schematic.primitives_text(sizing.load(schematic.SIZING))
    print("\nrunning the tt operating point of the study cell")
    raw = schematic.run_operating_point(tmp_path_factory.mktemp("op"), header, library, cell)
    switch = (raw["input_p_a"] + currents.sink - raw["quasi_p_a"]) / 2
    return {"input_ua": 1e6 * raw["input_p_a"], "quasi_ua": 1e6 * raw["quasi_p_a"],
            "follower_ua": 1e6 * raw["follower_p_a"], "switch_ua": 1e6 * switch}


def test_committed_results_match_a_live_operating_point(live_tt):
    # Hold the committed schematic currents to the live run, so the file is of this design and these models
    found = results.read_schematic()
    for key, value in live_tt.items():
        committed = found[("tt", key)][1]
        print(f"{key}: live {value:.3f}, committed {committed:.3f}")
        assert value == pytest.approx(committed, rel=2e-3)


@pytest.mark.xfail(strict=True, reason="clarm:miss:test_hand_matches_schematic, the hand model's currents and gain "
                                       "are far from the schematic's on the committed design (design review DR20)")
def test_hand_matches_schematic_at_tt(live_tt):
    # Compare the hand's DC branch currents with the live run, and its gain with the committed two-tone run
    found = results.read_schematic()
    hand = {key: found[("tt", key)][0] for key in (*live_tt, "gain_db")}
    schematic_figures = {**live_tt, "gain_db": found[("tt", "gain_db")][1]}
    lines = schematic.disagreements(hand, schematic_figures)
    for line in lines:
        print(line)
    assert not lines
