"""Bench deck checks on stand-in cells

Each test runs one ngspice bench deck from benches/ on stand-in subcircuits
made of resistors and B-sources, then compares every printed figure with a
hand calculation. The stand-ins live in tests/cases/benches/.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"

SUPPLY = "1.8"
TIMEOUT_SECONDS = 60
FIGURE_NAMES = ("balance_pct", "steer_pct")

# Quad stand-in conductances, on and off
SWITCH_ON = 1e-3
SWITCH_OFF = 1e-9


class BenchError(Exception):
    """The bench ran but gave no usable figures."""


def build_deck(bench, stand_in, workdir):
    """Write a runnable deck with the supply set and the stand-in included."""
    text = (BENCHES / f"{bench}.sp").read_text()
    assert "{vdd}" in text, f"{bench}.sp has no {{vdd}} to replace"
    text = text.replace("{vdd}", SUPPLY)

    # Place the include before the last .end line
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    assert ends, f"{bench}.sp has no .end line"
    lines.insert(ends[-1], f'.include "{stand_in}"')

    deck = workdir / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse_figures(output):
    """Return every balance_pct and steer_pct value, by name, in print order."""
    figures = {name: [] for name in FIGURE_NAMES}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
    for line in output.splitlines():
        if not any(name in line for name in FIGURE_NAMES):
            continue
        match = pattern.match(line)
        if not match or match.group(1) not in figures:
            raise BenchError(f"unparsed figure line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"figure is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure is not finite: {line!r}")
        figures[match.group(1)].append(value)
    return figures


def run_bench(bench, stand_in, workdir):
    """Run one bench deck on a stand-in file and return its figures."""
    # Fail rather than raise BenchError, so a missing tool never counts as an expected failure
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not stand_in.is_file():
        pytest.fail(f"stand-in file {stand_in} is missing")

    # Pin ngspice to one thread
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(workdir))

    # Run the deck in batch mode
    deck = build_deck(bench, stand_in, workdir)
    result = subprocess.run(
        [ngspice, "-b", deck.name],
        cwd=workdir,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=TIMEOUT_SECONDS,
    )
    output = result.stdout + result.stderr
    (workdir / f"{bench}.log").write_text(output)

    # Reject a failed run
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}\n{output}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError("ngspice error\n" + "\n".join(errors))

    # Collect the figures
    figures = parse_figures(output)
    if not any(figures.values()):
        raise BenchError(f"no figure printed\n{output}")
    return figures


def balance_pct(resistance_a, resistance_b):
    """Hand value of balance_pct for two resistors at the same drain voltage."""
    conductance_a = 1 / resistance_a
    conductance_b = 1 / resistance_b
    return 200 * abs(conductance_a - conductance_b) / (conductance_a + conductance_b)


def test_pair_dc_resistor_pairs(tmp_path):
    # List the stand-in resistors in the deck's print order
    pairs = [
        ("cs_mixer", 10e3, 10.1e3),
        ("cs_min", 10.1e3, 10e3),
        ("cs_max", 10e3, 10.102e3),
        ("cg_mixer", 10.102e3, 10e3),
        ("cg_min", 10e3, 10.1e3),
        ("cg_max", 10.102e3, 10e3),
    ]

    # Run the bench
    figures = run_bench("pair_dc", CASES / "pair_resistors.sp", tmp_path)
    balances = figures["balance_pct"]
    assert len(balances) == 6, f"expected 6 balance_pct figures, got {balances}"
    assert not figures["steer_pct"]

    # Compare each figure with its hand value
    for (cell, resistance_a, resistance_b), printed in zip(pairs, balances):
        expected = balance_pct(resistance_a, resistance_b)
        assert printed == pytest.approx(expected, rel=1e-3), cell

    # Check that both orders of a pair print the same value
    assert balances[0] == balances[1]
    assert balances[2] == balances[3]
    assert balances[4] == balances[1]
    assert balances[5] == balances[2]

    # Check the hand values straddle the 1 % limit
    assert balances[0] < 1 < balances[2]

    print(f"pair_dc resistor pairs: {len(balances)} figures, worst {max(balances):.3g} %")


def test_quad_dc_ideal_switches(tmp_path):
    # Run the bench
    figures = run_bench("quad_dc", CASES / "quad_ideal.sp", tmp_path)
    steers = figures["steer_pct"]
    assert len(steers) == 12, f"expected 12 steer_pct figures, got {steers}"
    assert not figures["balance_pct"]

    # Compare each figure with the on share
    expected = 100 * SWITCH_ON / (SWITCH_ON + SWITCH_OFF)
    for index, printed in enumerate(steers):
        assert printed == pytest.approx(expected, rel=1e-3), f"figure {index}"

    print(f"quad_dc ideal switches: {len(steers)} figures, lowest {min(steers):.6g} %")


def test_quad_dc_follows_each_state(tmp_path):
    # Run the bench on switches with unequal off conductances
    figures = run_bench("quad_dc", CASES / "quad_unequal.sp", tmp_path)
    steers = figures["steer_pct"]
    assert len(steers) == 12, f"expected 12 steer_pct figures, got {steers}"

    # Compare with the hand value of each state, in the deck's order
    on = 1e-3
    off = {"M1": 10e-6, "M2": 10.2e-6, "M3": 30e-6, "M4": 40e-6}
    states = [("M1", "M2"), ("M4", "M3"), ("M2", "M1"), ("M3", "M4")]
    expected = [100 * on / (on + off[other]) for _switch, other in states for _quad in range(3)]
    for index, (printed, value) in enumerate(zip(steers, expected)):
        assert printed == pytest.approx(value, rel=1e-5), f"figure {index}"

    # Check the two cases on either side of the 99 % row
    assert steers[0] < 99 < steers[6]

    print(f"quad_dc unequal switches: {len(steers)} figures, {sorted(set(round(s, 3) for s in steers))} %")


def test_quad_dc_crossed_outputs(tmp_path):
    # Run the bench
    figures = run_bench("quad_dc", CASES / "quad_crossed.sp", tmp_path)
    steers = figures["steer_pct"]
    assert len(steers) == 12, f"expected 12 steer_pct figures, got {steers}"

    # Compare each figure with the off share
    expected = 100 * SWITCH_OFF / (SWITCH_ON + SWITCH_OFF)
    for index, printed in enumerate(steers):
        assert printed == pytest.approx(expected, rel=1e-3), f"figure {index}"
        assert printed < 0.01, f"figure {index}"

    print(f"quad_dc crossed outputs: {len(steers)} figures, highest {max(steers):.3g} %")


def test_pair_dc_missing_cell(tmp_path):
    # Run the bench without diff_pair_cg_max
    with pytest.raises(BenchError) as failure:
        run_bench("pair_dc", CASES / "pair_missing_cell.sp", tmp_path)

    # Check that the failure names the missing cell
    assert "diff_pair_cg_max" in str(failure.value)

    reason = str(failure.value).splitlines()[0]
    print(f"pair_dc missing cell: runner failed as expected, {reason}")
