"""Hand-analysis budgets: flags just past each row, the law against hand values, and the written files."""

import math
import subprocess
import sys

import pytest

from clarm.analysis import budgets, equations
from clarm.analysis.__main__ import Budget
from clarm.analysis.curves import Curve
from clarm.analysis.devices import DeviceTable
from clarm.analysis.law import card_factor, current_factor, ptat_resistor
from clarm.analysis.stage import Currents, Side, Sizes, response
from conftest import ROOT

TABLE = ROOT / "clarm" / "analysis" / "data" / "devices.csv"


@pytest.fixture(scope="module")
def table():
    return DeviceTable.load(TABLE)


# Budget, figure just inside, figure just past
ROWS = [
    ("gain", budgets.GAIN_MIN_DB, "min", 6.0, 5.99),
    ("supply current", budgets.CURRENT_MAX_MA, "max", 4.0, 4.01),
    ("gain spread", budgets.SPREAD_MAX_DB, "max", 3.0, 3.01),
    ("IIP3", budgets.IIP3_MIN_DBM, "min", -10.0, -10.01),
]


@pytest.mark.parametrize("name, limit, kind, inside, past", ROWS, ids=[row[0] for row in ROWS])
def test_budget_flags_a_figure_just_past_its_row(name, limit, kind, inside, past):
    bound = {"minimum": limit} if kind == "min" else {"maximum": limit}
    assert Budget(name, inside, "", **bound).met
    missed = Budget(name, past, "", **bound)
    print(missed.row())
    assert not missed.met
    assert "MISSED" in missed.row()


def test_ptat_law_against_hand_values():
    # Compare 125 C with typical resistors, in sign-off and by the card, with the hand values
    assert current_factor("ptat", "typical", 125.0) == pytest.approx(398.15 / 300.15, rel=1e-9)
    card = (1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)
    assert card_factor(2000.0, 125.0) / card_factor(2000.0, 27.0) == pytest.approx(card, rel=1e-9)
    assert current_factor("ptat", "typical", 125.0, card=True) == pytest.approx(398.15 / 300.15 / card, rel=1e-9)

    # Check the high resistor corner and the constant law
    assert current_factor("ptat", "high", 27.0) == pytest.approx(2000 / 2300, rel=1e-9)
    assert current_factor("constant", "high", 125.0, card=True) == 1.0
    assert ptat_resistor(10e-6) == pytest.approx(8.617333262e-5 * 300.15 * math.log(8) / 10e-6, rel=1e-9)
    print(f"PTAT at 125 C: {current_factor('ptat', 'typical', 125.0):.4f} in sign-off, "
          f"{current_factor('ptat', 'typical', 125.0, card=True):.4f} by the card")


def test_unknown_law_and_corner_fail():
    with pytest.raises(Exception, match="not one of"):
        current_factor("constant_gm", "typical", 27.0)
    with pytest.raises(Exception, match="not one of"):
        current_factor("ptat", "slow", 27.0)


def test_smooth_curve_keeps_the_table_gm_id(table):
    # Read gm/ID back from the Hermite curve at a table point
    curve = Curve.of(table, "nfet_01v8", "tt", 27.0, 0.15)
    point = table.at("nfet_01v8", "tt", 27.0, 0.15, vgs=0.70)
    assert curve.gm_id(0.70) == pytest.approx(point.gm_id, rel=0.01)
    assert curve.vgs_at(point.id_w) == pytest.approx(0.70, abs=1e-6)


def test_degenerated_input_pair_against_eq_6(table):
    # Fit the input devices alone and compare with eq. 6 at the same operating point
    curve = Curve.of(table, "nfet_01v8", "tt", 27.0, 0.15)
    pfet = Curve.of(table, "pfet_01v8", "tt", 27.0, 0.15)
    width, current, degeneration = 16.75, 450e-6, 100.0
    sizes = Sizes(width, 0.15, 400.0, 0.15, 200.0, 0.15, degeneration)
    side = Side(curve, pfet, pfet, sizes, Currents(current, 400e-6, 500e-6, 200e-6))
    fitted = response(side, side)
    gm = curve.gm_w(curve.vgs_at(current / width)) * width
    hand = equations.degenerated_gm(gm, degeneration)
    print(f"input pair alone: fitted {fitted.gilbert_gm * 1e3:.4f} mS, eq. 6 {hand * 1e3:.4f} mS")
    assert fitted.gilbert_gm == pytest.approx(hand, rel=0.02)


def test_missing_or_garbled_table_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("device,section\nnfet_01v8,tt\n")
    for path in (tmp_path / "missing.csv", garbled):
        result = subprocess.run([sys.executable, "-m", "clarm.analysis", "--table", str(path), "--out", str(tmp_path)],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
        print(f"{path.name}: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode == 1
        assert "error:" in result.stderr


def test_analysis_rewrites_the_committed_files(tmp_path):
    # Run the whole analysis into a folder of its own and compare with the committed files
    result = subprocess.run([sys.executable, "-m", "clarm.analysis", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout.splitlines()[-1] if result.stdout else result.stderr)
    assert result.returncode == 0, result.stderr
    for path in ("sizing/mixer.yaml", "sizing/bias.yaml", "doc/design_notes/mixer.md", "doc/design_notes/bias.md"):
        assert (tmp_path / path).read_text() == (ROOT / path).read_text(), f"{path} differs from what the analysis writes"
