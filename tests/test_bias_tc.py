"""Resistor temperature-coefficient study of the bias: the replacement, its values and the committed results.

The replacement tests run the study's own parser and writer on the
stand-in netlist tests/cases/bias_tc/resistors.spice. The ngspice tests
probe one kit unit against the card's equations, and put one replaced
resistor at 27 C, 125 C and -40 C against R27 (1 + TC1 dT + TC2 dT^2). The
last tests hold the committed clarm/analysis/data/bias_tc.csv to the
extracted netlist's digest and every point to the rows of
signoff/bias.limits.toml, where a miss is a strict xfail named in
signoff/pending.
"""

import subprocess
import sys

import pytest

from clarm.results import CheckError
from clarm.study import bias_crossings, bias_tc
from clarm.study.runs import figures_of, model_header, run_deck
from conftest import CASES, ROOT

# Keep this file's tests on one worker, since its fixture may draw the bias into build/ of the checkout
pytestmark = pytest.mark.xdist_group("bias_build")

STAND_IN = CASES / "bias_tc" / "resistors.spice"
PENDING = ROOT / "signoff" / "pending"

# Stand-in values of the stand-in's two kinds: R27 in ohm, TC1, TC2
WIDE = "sky130_fd_pr__res_xhigh_po_5p73 l=7.65"
NARROW = "sky130_fd_pr__res_xhigh_po_1p41 l=3.2 mult=1"
VALUES = {WIDE: (2728.73, -2.4714e-3, 2.7134e-6), NARROW: (4500.0, -2.32e-3, 2.7e-6)}

# The card's equations of one 5.73 um by 7.65 um unit, in um and ohm
WIDTH, LENGTH = 5.73, 7.65
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5

# Rows that a point misses with the card's resistor, each a row of signoff/pending
MISSES = {}
ROWS = sorted(set(bias_crossings.FIGURES.values()))


# Replacement
def test_each_resistor_becomes_a_plain_resistor_and_the_rest_stays():
    text = STAND_IN.read_text()
    replaced = bias_tc.replace_resistors(text, VALUES)
    print(replaced)
    before, after = text.splitlines(), replaced.splitlines()
    assert len(after) == len(before)

    # Check the three instances, substrate dropped
    expected = {"X0": ("A", "B", WIDE), "X1": ("B", "VSS", NARROW), "X3": ("VSS", "VSS", WIDE)}
    for name, (plus, minus, kind) in expected.items():
        line = next(line for line in after if line.startswith(f"R{name} "))
        fields = line.split()
        ohm, tc1, tc2 = VALUES[kind]
        assert fields[:3] == [f"R{name}", plus, minus]
        assert float(fields[3]) == pytest.approx(ohm, rel=1e-12)
        assert fields[4].startswith("tc1=") and float(fields[4][4:]) == pytest.approx(tc1, rel=1e-12)
        assert fields[5].startswith("tc2=") and float(fields[5][4:]) == pytest.approx(tc2, rel=1e-12)
        assert len(fields) == 6

    # Require every other line as it was, the comment that names the model too
    kept = [(old, new) for old, new in zip(before, after) if "res_xhigh_po" not in old or old.startswith("*")]
    assert len(kept) == len(before) - 3
    assert all(old == new for old, new in kept)


def test_instances_are_found_by_kind():
    found = bias_tc.resistor_instances(STAND_IN.read_text())
    print(found)
    assert [(name, plus, minus, kind) for _index, name, plus, minus, kind in found] == [
        ("X0", "A", "B", WIDE), ("X1", "B", "VSS", NARROW), ("X3", "VSS", "VSS", WIDE)]


@pytest.mark.parametrize("line, message", [
    ("X9 A B sky130_fd_pr__res_xhigh_po_5p73 l=7.65", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=7.65 w=5.73", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=7.65", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=long", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po_5p73", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=7.65 $ note", "cannot parse"),
    ("X9 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=7.65\n+ mult=2", "continues on the next line"),
])
def test_a_resistor_line_that_cannot_be_parsed_fails_in_one_line(line, message):
    text = STAND_IN.read_text().replace(".ends stand_in", f"{line}\n.ends stand_in")
    with pytest.raises(CheckError, match=message) as error:
        bias_tc.replace_resistors(text, VALUES)
    print(error.value)
    assert "\n" not in str(error.value)


def test_a_kind_without_a_value_is_refused():
    with pytest.raises(CheckError, match="no resistance for sky130_fd_pr__res_xhigh_po_1p41"):
        bias_tc.replace_resistors(STAND_IN.read_text(), {WIDE: VALUES[WIDE]})


def test_a_new_name_already_in_use_is_refused():
    text = STAND_IN.read_text().replace("C0 A VSS 1.5f", "RX0 A VSS 1k")
    with pytest.raises(CheckError, match="RX0 already names"):
        bias_tc.replace_resistors(text, VALUES)


# Coefficients
@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_restated_coefficients_follow_the_card_curve(temperature):
    # Take the card's curve about 25 C through R27 and the restated one about 27 C
    tc1, tc2 = -2.47e-3, 2.7e-6
    card = (1 + tc1 * (temperature - 25) + tc2 * (temperature - 25) ** 2) / (1 + tc1 * 2 + tc2 * 4)
    restated_tc1, restated_tc2 = bias_tc.restate(tc1, tc2, 25.0)
    plain = 1 + restated_tc1 * (temperature - 27) + restated_tc2 * (temperature - 27) ** 2
    print(f"{temperature:g} C: card {card:.6f} of R27, plain {plain:.6f}, TC1 {restated_tc1:.6g}, "
          f"TC2 {restated_tc2:.6g}")
    assert plain == pytest.approx(card, rel=1e-12)
    assert restated_tc1 == pytest.approx(-2.4714e-3, rel=1e-4)
    assert restated_tc2 == pytest.approx(2.7134e-6, rel=1e-4)


def test_card_expressions_are_read_from_the_kit():
    card = bias_tc.card_expressions(bias_tc.models_file())
    print(card)
    assert card["tc1"].replace(" ", "") == "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    assert float(card["tc2"]) == pytest.approx(2.7e-6)
    assert float(card["tnom"]) == pytest.approx(25)


def test_models_file_without_the_body_model_is_refused(tmp_path):
    path = tmp_path / "models_resistors.spice"
    path.write_text(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\nrbody r0 r1 2k\n.ends sky130_fd_pr__res_xhigh_po\n")
    with pytest.raises(CheckError, match="no .model resbody"):
        bias_tc.card_expressions(path)


@pytest.mark.parametrize("resistor_corner, sheet, head_factor, tc1", [
    ("typical", 2000.0, 1.0, -2.47e-3), ("high", 2300.0, 1.125, -2.62e-3), ("low", 1700.0, 0.875, -2.32e-3)])
def test_probe_gives_the_kit_unit_by_the_card_equations(tmp_path, resistor_corner, sheet, head_factor, tc1):
    # Add two heads at 27 C, their own coefficients about 25 C, and the body, flat in simulation
    weff, leff = WIDTH - 0.056, LENGTH - 0.0592
    heads = 2 * 188.2 / (weff + 1.41) * head_factor * (1 + HEAD_TC1 * 2 + HEAD_TC2 * 4)
    hand = heads + sheet * leff / weff
    card = bias_tc.card_expressions(bias_tc.models_file())
    print(f"probing {WIDE} at tt, res {resistor_corner}, 27 C in {tmp_path}", flush=True)
    ohms, coefficients = bias_tc.probe_resistors(tmp_path, model_header("tt", resistor_corner, 1.8, 27.0), [WIDE],
                                                 card)
    print(f"kit {ohms[WIDE]:.3f} ohm, hand {hand:.3f} ohm; card {coefficients}")
    assert ohms[WIDE] == pytest.approx(hand, rel=1e-5)
    assert coefficients["tc1"] == pytest.approx(tc1, rel=1e-9)
    assert coefficients["tc2"] == pytest.approx(2.7e-6, rel=1e-9)
    assert coefficients["tnom"] == pytest.approx(25.0)


@pytest.mark.parametrize("temperature", [27.0, 125.0, -40.0])
def test_replaced_resistor_has_its_hand_value_in_ngspice(tmp_path, temperature):
    # Take X0 of the stand-in as the study writes it, alone between two sources
    replaced = bias_tc.replace_resistors(STAND_IN.read_text(), VALUES)
    line = next(line for line in replaced.splitlines() if line.startswith("RX0 "))
    ohm, tc1, tc2 = (float(field.split("=")[-1]) for field in line.split()[3:6])
    deck = (f"* one replaced resistor at {temperature:g} C\n.temp {temperature:g}\nVPLUS A 0 1\nVMINUS B 0 0\n"
            f"{line}\n.control\nop\nlet ohm = 1 / i(vminus)\nprint ohm\n.endc\n.end\n")
    print(f"running {line} at {temperature:g} C", flush=True)
    output, _core = run_deck(tmp_path, deck)
    found = figures_of(output, ["ohm"])["ohm"]

    # Hold it to R27 (1 + TC1 dT + TC2 dT^2) about 27 C
    step = temperature - 27
    hand = ohm * (1 + tc1 * step + tc2 * step ** 2)
    print(f"ngspice {found:.4f} ohm, hand {hand:.4f} ohm, {hand / ohm:.5f} of R27")
    assert found == pytest.approx(hand, rel=1e-6)


# Points
def test_points_are_the_three_corners_and_the_budgets_two():
    found = bias_tc.points()
    print(found)
    assert found == {"tt": ("tt", "typical", 1.8, 27.0), "ss_hot_low": ("ss", "high", 1.62, 125.0),
                     "ff_cold_high": ("ff", "low", 1.98, -40.0), "low_res_hot": ("tt", "low", 1.98, 125.0),
                     "high_res_cold": ("ss", "high", 1.62, -40.0)}


# Committed results
@pytest.fixture(scope="module")
def text(tmp_path_factory):
    """The extracted netlist's text; where it is missing, render, draw and extract the block as the study does."""
    if not bias_tc.EXTRACTED.is_file():
        print("build/extracted/bias.spice is missing: rendering, drawing and extracting the bias block", flush=True)
        for command in (["clarm.netlist.render", "sizing/bias.yaml", "build/netlist"],
                        ["clarm.layout.build", "sizing/bias.yaml", "--build", "build", "--jobs", "1"]):
            result = subprocess.run([sys.executable, "-m", *command], cwd=ROOT, capture_output=True, text=True)
            assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
        return bias_tc.extract(tmp_path_factory.mktemp("bias_tc"))
    return bias_tc.EXTRACTED.read_text()


@pytest.fixture(scope="module")
def found(text):
    return bias_tc.read_results(text)


def test_committed_results_belong_to_the_extracted_netlist(found):
    print("\n".join(bias_tc.table_lines(found)))
    assert len(found) == len(bias_tc.points()) * len(bias_tc.FIGURES)


def cases():
    """Each point, side and row, a miss of the card's side a strict xfail under its pending row."""
    found = []
    for name in bias_tc.points():
        for side in bias_tc.SIDES:
            for row in ROWS:
                miss = MISSES.get((name, row)) if side == "card" else None
                marks = [pytest.mark.xfail(strict=True, reason=f"{miss}, see signoff/pending")] if miss else []
                found.append(pytest.param(name, side, row, marks=marks, id=f"{name}-{side}-{row}"))
    return found


@pytest.mark.parametrize("name, side, row", cases())
def test_every_point_meets_each_row(found, name, side, row):
    bounds = bias_crossings.limits(bias_tc.LIMITS)
    for figure, held in bias_crossings.FIGURES.items():
        if held != row:
            continue
        low, high = bounds[figure]
        value = found[(name, f"{side}.{figure}")]
        print(f"{name} {side}: {figure} = {value:.6g}, row {row} {low:g} to {high:g}")
        assert low <= value <= high


def test_each_miss_is_a_row_of_pending_with_its_figure():
    rows = {line.split(None, 1)[0]: line for line in PENDING.read_text().splitlines() if line.strip()}
    for (name, row), miss in MISSES.items():
        assert miss == f"clarm:miss:tc_{row}"
        print(rows.get(miss))
        assert miss in rows and name in rows[miss]
    assert not any(key.startswith("clarm:build:bias.current_budget") for key in rows)


def test_branch_currents_follow_the_card_away_from_27_c(found):
    # Require the card's branch above the kit's when hot and below when cold, and equal within 0.1 % at 27 C
    for name, (_section, _resistor, _supply, temperature) in bias_tc.points().items():
        kit, card = found[(name, "kit.branch_ua")], found[(name, "card.branch_ua")]
        print(f"{name} at {temperature:g} C: kit {kit:.3f} uA, card {card:.3f} uA, {card / kit:.4f}")
        if temperature > 27:
            assert card > 1.1 * kit
        elif temperature < 27:
            assert card < 0.9 * kit
        else:
            assert card == pytest.approx(kit, rel=1e-3)


@pytest.mark.parametrize("figure, value, missed", [
    ("dvbe_ratio", 2.1831, True), ("dvbe_ratio", 1.9749, True), ("dvbe_ratio", 2.079, False),
    ("line_reg_pct", 3.001, True), ("line_reg_pct", 2.999, False),
    ("idd_ua", 500.01, True), ("idd_ua", 499.99, False),
    ("settle_100u_us", 10.01, True), ("settle_100u_us", 9.99, False)])
def test_a_figure_just_past_its_row_is_missed(found, figure, value, missed):
    edited = dict(found)
    edited[("tt", f"card.{figure}")] = value
    bounds = bias_crossings.limits(bias_tc.LIMITS)
    new = set(bias_tc.misses(edited, bounds)) - set(bias_tc.misses(found, bounds))
    print(f"{figure} = {value}: {new}")
    assert bool(new) == missed


def test_results_of_another_netlist_are_refused(text):
    with pytest.raises(CheckError, match="another bias netlist"):
        bias_tc.read_results(text + "* changed\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no netlist digest"),
    (lambda lines: lines[:2] + ["point,value"] + lines[3:], "no header"),
    (lambda lines: lines + ["tt,card.dvbe_ratio,two"], "unparsed line"),
    (lambda lines: lines + ["nowhere,card.dvbe_ratio,2.1"], "unparsed line"),
    (lambda lines: lines + ["tt,card.resistor_ohm,2728"], "unparsed line"),
    (lambda lines: lines + ["tt,card.dvbe_ratio,nan"], "not finite"),
    (lambda lines: [line for line in lines if not line.startswith("high_res_cold,kit.idd_ua")],
     "no kit.idd_ua at high_res_cold"),
])
def test_garbled_results_are_refused(tmp_path, text, edit, message):
    lines = bias_tc.RESULTS.read_text().splitlines()
    path = tmp_path / "bias_tc.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(CheckError, match=message):
        bias_tc.read_results(text, path)


def test_missing_results_are_refused(tmp_path, text):
    with pytest.raises(CheckError, match="missing"):
        bias_tc.read_results(text, tmp_path / "bias_tc.csv")
