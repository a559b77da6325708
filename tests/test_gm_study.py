"""Gm-stage study: its figures on a behavioural stand-in, its rules and its committed results.

The study itself (make gm-study) runs outside CI for about half an hour on
seven cores and writes clarm/analysis/data/gm_study.csv. These tests run
the study's stage deck on tests/cases/gm_study/stage_standin.sp, whose
paths are polynomials of their gates, and hold every figure of the deck
against its closed form. They then hold the study's rules just past each
bound, and compare the hand model's square term of each path with the
committed simulation (design review DR18).
"""

import math
import shutil

import numpy as np
import pytest

from clarm.study import gm_study
from clarm.study.runs import run_deck
from clarm.analysis.stage import Currents
from conftest import ROOT

STANDIN = ROOT / "tests" / "cases" / "gm_study" / "stage_standin.sp"

# Coefficients of the stand-in, and the thermal noise of its parts at 27 C
G1, G3, A1, A3, C1 = 2e-3, 1.8e-3, 40e-3, -30e-3, -0.5
NOISE_OHM, SOURCE_OHM = 1e3, 25.0
FOUR_KT = 4 * 1.380649e-23 * 300.15

# Differential pin amplitude of each tone: the EMF, since the stand-in draws no current from its pins
TONE = 0.020

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def standin_stage():
    """A stage record with a quasi path, so that the deck writes the follower gates."""
    return gm_study.Stage("standin", "pmos", {}, 0.0, None, None, {}, Currents(0, 0, 0, 0), 0.5, 0.25, "ptat")


@pytest.fixture(scope="module")
def standin_figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; the stage deck cannot run")
    folder = tmp_path_factory.mktemp("standin")
    stage = standin_stage()
    deck = "* Stand-in stage\n.param vdd=1.8\n.temp 27\n" + STANDIN.read_text().split("\n", 1)[1]
    deck += gm_study.STAGE_DECK.format(tail=0.5, margins="", vectors=" ".join(gm_study.stage_vectors(stage)))
    print(f"running the stage deck on the stand-in in {folder}", flush=True)
    output, core = run_deck(folder, deck, timeout=300)
    figures = gm_study.stage_figures(output, folder, stage)
    print(f"stand-in figures after {core:.1f} s of one core: {figures}", flush=True)
    return figures


def test_transconductances_and_rejection_match_the_closed_form(standin_figures):
    # Add the paths differentially, subtract them in common mode
    assert standin_figures["gm_differential_ms"] == pytest.approx(1e3 * (G1 + G3), rel=1e-6)
    assert standin_figures["gm_single_ms"] == pytest.approx(1e3 * (G1 + G3), rel=1e-6)
    expected = 20 * math.log10((G1 + G3) / abs(G1 - G3))
    print(f"rejection {standin_figures['rejection_db']:.4f} dB, closed form {expected:.4f} dB")
    assert standin_figures["rejection_db"] == pytest.approx(expected, abs=1e-3)


def test_noise_current_matches_the_closed_form(standin_figures):
    # Sum both drains' resistors and both 25 ohm sources through the differential gm
    expected = math.sqrt(2 * FOUR_KT / NOISE_OHM + 2 * FOUR_KT * SOURCE_OHM * (G1 + G3) ** 2)
    for key in ("noise_905_pa", "noise_925_pa"):
        print(f"{key} {standin_figures[key]:.4f} pA/rtHz, closed form {1e12 * expected:.4f}")
        assert standin_figures[key] == pytest.approx(1e12 * expected, rel=1e-3)


def test_square_terms_and_im2_match_the_closed_form(standin_figures):
    # Each path's square term against the differential drive of its own gate. Linear interpolation of the
    # 20 ps run onto the 10 ps grid reads each 920 MHz drive tone about 0.12 % low, so the term reads 0.25 % high
    print(f"input_square {standin_figures['input_square']:.6g}, quasi_square {standin_figures['quasi_square']:.6g}")
    assert standin_figures["input_square"] == pytest.approx(A1 / 4, rel=5e-3)
    assert standin_figures["quasi_square"] == pytest.approx(A3 / 4, rel=5e-3)
    assert standin_figures["quasi_square"] < 0 < standin_figures["input_square"]

    # Take the common-mode current of both paths for two differential tones
    expected = (A1 + A3) / 4 * TONE ** 2
    print(f"cm_im2 {standin_figures['cm_im2_a']:.6g} A, closed form {expected:.6g} A")
    assert standin_figures["cm_im2_a"] == pytest.approx(expected, rel=1e-3)


def test_iip3_matches_the_closed_form(standin_figures):
    # Compress the fundamental by the cube term and read the IM3 tone
    amplitude, gain, cube = TONE, G1 + G3, C1 / 4
    fundamental = gain * amplitude + 9 / 4 * cube * amplitude ** 3
    product = 3 / 4 * abs(cube) * amplitude ** 3
    expected = gm_study.INPUT_DBM + 10 * math.log10(abs(fundamental) / product)
    print(f"iip3 {standin_figures['iip3_dbm']:.4f} dBm, closed form {expected:.4f} dBm")
    assert standin_figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def tone(amplitude, frequency, phase, time):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


@pytest.mark.parametrize("coefficient", [2.5e-3, -2.5e-3])
@pytest.mark.parametrize("phases", [(0.0, 0.0), (0.7, -1.1)])
def test_signed_square_reads_sign_and_size(coefficient, phases):
    # Square two tones of unequal amplitude and read the 1 MHz term back from phasors
    time = np.arange(100000) * 10e-12
    drive = tone(0.03, 920e6, phases[0], time) + tone(0.01, 921e6, phases[1], time)
    current = coefficient * drive ** 2
    from clarm.measure.spectrum import phasors
    first, second = phasors(drive, 10e-12, [920e6, 921e6])
    found = gm_study.signed_square(phasors(current, 10e-12, [1e6])[0], first, second)
    print(f"coefficient {coefficient:+.4g}, phases {phases}: read {found:+.6g}")
    assert found == pytest.approx(coefficient, rel=1e-6)


def test_signed_square_without_a_drive_tone_fails():
    with pytest.raises(gm_study.StudyError, match="drive tone is missing"):
        gm_study.signed_square(1e-6 + 0j, 0j, 0.01 + 0j)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(gm_study.StudyError, match="missing"):
        gm_study.waveform_figures(tmp_path, standin_stage())


def test_garbled_waveform_fails(tmp_path):
    names = gm_study.stage_vectors(standin_stage())
    (tmp_path / "stage.txt").write_text(" ".join(["time", *names]) + "\n0 " + " ".join(["x"] * len(names)) + "\n")
    with pytest.raises(gm_study.StudyError, match="unparsed line"):
        gm_study.waveform_figures(tmp_path, standin_stage())


def test_missing_noise_figure_fails(tmp_path):
    # Print every figure of the deck but the noise at 905 MHz
    names = ["input_a", "quasi_a", "supply_a", "degeneration_ohm", "differential_re", "differential_im",
             "common_re", "common_im", "single_re", "single_im", "noise_925_a"]
    output = "".join(f"{name} = 1\n" for name in names)
    with pytest.raises(Exception, match="no figure noise_905_a"):
        gm_study.stage_figures(output, tmp_path, standin_stage())


@pytest.mark.parametrize("share, flagged", [(0.301, True), (-0.301, True), (0.299, False), (-0.299, False)])
def test_path_tolerance_in_both_orders(share, flagged):
    # Put the hand's term a share off the simulation's, once by moving each side
    simulated = {"input_square": 1e-3, "quasi_square": -1e-3}
    for key in simulated:
        moved_hand = dict(simulated, **{key: simulated[key] * (1 + share)})
        moved_simulation = dict(simulated, **{key: simulated[key] / (1 + share)})
        for hand, found in ((moved_hand, simulated), (simulated, moved_simulation)):
            lines = gm_study.path_disagreements(hand, found)
            print(f"{key} {share:+.3f}: {lines}")
            assert bool(lines) == flagged


def test_path_of_the_other_sign_is_flagged():
    simulated = {"input_square": 1e-3, "quasi_square": -1e-3}
    hand = dict(simulated, quasi_square=1e-3)
    lines = gm_study.path_disagreements(hand, simulated)
    print(lines)
    assert len(lines) == 1 and "opposite sign" in lines[0]


def test_rejection_of_equal_and_unequal_paths():
    assert gm_study.rejection_db(complex(3.8e-3, 0), complex(0.2e-3, 0)) == pytest.approx(20 * math.log10(19))
    assert gm_study.rejection_db(complex(2e-3, 0), complex(0, 2e-3)) == pytest.approx(0.0)


def results(**moved):
    """A complete set of study figures, every row met, with some figures moved."""
    found = {}
    for name in gm_study.CANDIDATES:
        for corner in gm_study.CORNERS:
            found[(name, corner, "cm_im2_a")] = (None, 1e-9 if name == "gilbert" else 0.1e-9)
            found[(name, corner, "rejection_db")] = (None, 30.0)
            found[(name, corner, "gain_spread_db")] = (None, 1.0)
        found[(name, "ss_hot_low", "current_signoff_ma")] = (None, 3.0)
        found[(name, "ss_hot_low", "current_card_ma")] = (None, 3.5)
    for (name, corner, figure), number in moved.get("values", {}).items():
        found[(name, corner, figure)] = (None, number)
    return found


@pytest.mark.parametrize("figure, number, label", [
    ("cm_im2_a", 0.2501e-9, "common-mode IM2"), ("rejection_db", 19.99, "rejection"),
    ("gain_spread_db", 3.001, "gain spread"), ("current_card_ma", 4.001, "current")])
def test_each_verdict_just_past_its_bound_is_missed(figure, number, label):
    corner = "ss_hot_low"
    for moved, missed in ((number, True), (None, False)):
        found = results(values={("pmos", corner, figure): moved} if moved else {})
        rows = [row for row in gm_study.verdicts(found, "pmos") if corner in row[0] and not row[3]]
        print(f"{figure} = {moved}: missed {rows}")
        assert bool(rows) == missed
        assert all(label in row[0] for row in rows)


@pytest.mark.parametrize("margins", [(0.31, 0.12), (0.12, 0.31)])
def test_budget_table_names_the_least_margin_in_both_orders(margins):
    found = {("pmos", "tt", "input_ua"): (None, 400.0), ("pmos", "tt", "quasi_ua"): (None, 349.0),
             ("pmos", "ss_hot_low", "current_signoff_ma"): (None, 3.0),
             ("pmos", "ss_hot_low", "current_card_ma"): (None, 3.5),
             ("pmos", "ss_cold_low", "headroom_input_v"): (None, margins[0]),
             ("pmos", "ss_cold_low", "headroom_quasi_v"): (None, margins[1]),
             ("pmos", "ss_cold_low", "headroom_node_v"): (None, 0.05)}
    line = gm_study.budget_table(found, ["pmos"])[2]
    print(line)
    least = "input" if margins[0] < margins[1] else "quasi"
    assert f"0.120 V ({least})" in line


def test_results_of_another_sizing_file_are_refused(tmp_path):
    other = tmp_path / "mixer.yaml"
    other.write_text((ROOT / "sizing" / "mixer.yaml").read_text() + "# changed\n")
    with pytest.raises(gm_study.StudyError, match="belongs to another"):
        gm_study.read_results(sizing_path=other)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no sizing digest"),
    (lambda lines: lines[:2] + ["candidate,corner,figure,value"] + lines[3:], "no header"),
    (lambda lines: lines + ["pmos,tt,gain_db,,nine"], "unparsed line"),
    (lambda lines: lines + ["pmos,tt,gain_db,,nan"], "not a number"),
])
def test_garbled_results_are_refused(tmp_path, edit, message):
    lines = gm_study.RESULTS.read_text().splitlines()
    path = tmp_path / "gm_study.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(gm_study.StudyError, match=message):
        gm_study.read_results(path)


def test_missing_results_are_refused(tmp_path):
    with pytest.raises(gm_study.StudyError, match="missing"):
        gm_study.read_results(tmp_path / "gm_study.csv")


@pytest.mark.xfail(strict=True, reason="clarm:miss:test_gm_study_hand_paths, the committed hand column comes from the "
                                       "hand model before the mixer template, whose tail target was constant")
def test_hand_paths_in_the_results_are_the_live_hand_model(design_and_table):
    # Recompute the hand's square term of each path and hold the committed column to it
    table, mixer = design_and_table
    found = gm_study.read_results()
    for corner in gm_study.CORNERS:
        hand = gm_study.hand_paths(table, mixer, corner)
        for key, number in hand.items():
            print(f"{corner} {key}: live {number:.6g}, committed {found[('pmos', corner, key)][0]:.6g}")
            assert found[("pmos", corner, key)][0] == pytest.approx(number, rel=1e-5)


@pytest.mark.xfail(strict=True, reason="clarm:miss:test_path_square_terms, the hand's input path is 39 % and 87 % above "
                                       "the simulation at tt and ss_hot_low, without the body effect of its degenerated source")
def test_each_path_matches_its_simulation(design_and_table):
    # Hold each path's hand square term within 30 % of its simulation, with its sign (design review DR18)
    found = gm_study.read_results()
    misses = []
    for corner in gm_study.CORNERS:
        hand = {key: found[("pmos", corner, key)][0] for key in ("input_square", "quasi_square")}
        simulated = {key: found[("pmos", corner, key)][1] for key in hand}
        lines = gm_study.path_disagreements(hand, simulated)
        print(f"{corner}: hand {hand}, simulation {simulated}, {lines or 'within 30 %'}")
        misses += [f"{corner} {line}" for line in lines]
    assert not misses, "; ".join(misses)


@pytest.fixture(scope="module")
def design_and_table():
    from clarm import sizing
    from clarm.analysis.devices import DeviceTable
    table = DeviceTable.load(gm_study.TABLE)
    return table, gm_study.drawn_design(sizing.read_yaml(gm_study.SIZING, "sizing file"))
