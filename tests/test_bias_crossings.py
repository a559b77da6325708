"""Crossings of the bias's dc bench: the committed results and their rules."""

import pytest

from clarm.results import CheckError
from clarm.study import bias_crossings


@pytest.fixture(scope="module")
def text():
    return bias_crossings.netlist()


def test_committed_crossings_read_and_meet_every_row(text):
    found = bias_crossings.read_results(text)
    bounds = bias_crossings.limits()
    print("\n".join(bias_crossings.table_lines(found)))
    assert bias_crossings.misses(found, bounds) == []


@pytest.mark.parametrize("figure, value, missed", [
    ("dvbe_ratio", 2.1831, True), ("dvbe_ratio", 1.9749, True), ("dvbe_ratio", 2.079, False),
    ("line_reg_pct", 3.001, True), ("line_reg_pct", 2.999, False),
    ("idd_ua", 500.01, True), ("idd_ua", 499.99, False)])
def test_a_figure_just_past_its_row_is_missed(text, figure, value, missed):
    found = dict(bias_crossings.read_results(text))
    found[("slow_low_hot", figure)] = value
    found_misses = bias_crossings.misses(found, bias_crossings.limits())
    print(f"{figure} = {value}: {found_misses}")
    assert bool(found_misses) == missed


def test_results_of_another_netlist_are_refused(text):
    with pytest.raises(CheckError, match="another bias netlist"):
        bias_crossings.read_results(text + "* changed\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no netlist digest"),
    (lambda lines: lines[:2] + ["crossing,value"] + lines[3:], "no header"),
    (lambda lines: lines + ["slow_cold,dvbe_ratio,two"], "unparsed line"),
    (lambda lines: lines + ["nowhere,dvbe_ratio,2.1"], "unparsed line"),
    (lambda lines: lines + ["slow_cold,dvbe_ratio,inf"], "not finite"),
    (lambda lines: [line for line in lines if not line.startswith("fast_hot,idd_ua")], "no idd_ua at fast_hot"),
])
def test_garbled_results_are_refused(tmp_path, text, edit, message):
    lines = bias_crossings.RESULTS.read_text().splitlines()
    path = tmp_path / "bias_crossings.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(CheckError, match=message):
        bias_crossings.read_results(text, path)


def test_missing_results_are_refused(tmp_path, text):
    with pytest.raises(CheckError, match="missing"):
        bias_crossings.read_results(text, tmp_path / "bias_crossings.csv")
