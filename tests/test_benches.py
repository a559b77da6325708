"""Bench decks on stand-in cells."""

import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"

SUPPLY = "1.8"
TIMEOUT_SECONDS = 60
FIGURE_NAMES = ("balance_pct", "offset_mv", "input_gate_ohm", "switch_gate_ohm", "quasi_gate_ohm",
                "twin_mismatch_pct", "res_match_pct", "ratio_error_pct", "cap_match_pct", "veb_e1", "veb_e8",
                "dvbe_ratio")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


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
    """Return every figure, by name, in print order, and the other lines."""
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
    """Run one bench deck on a stand-in file of tests/cases/benches; return its figures and output.

    The stand-ins are resistors, capacitors and B-sources whose figures follow
    from a hand calculation.
    """
    # Fail rather than raise BenchError, so a missing tool never counts as an expected failure
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not stand_in.is_file():
        pytest.fail(f"stand-in file {stand_in} is missing")

    # Pin ngspice to one thread and the kit's compatibility mode, as signoff does
    (workdir / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(workdir), SPICE_USERINIT_DIR=str(workdir))

    # Run the deck in batch mode
    deck = build_deck(bench, stand_in, workdir)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT_SECONDS)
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
    return figures, output


def mismatch_pct(first, second):
    """Hand value of a difference over the mean, in percent."""
    return 200 * abs(first - second) / (first + second)


def test_pair_dc_square_law_pairs(tmp_path):
    # List the stand-in factors in the deck's print order
    factors = [
        ("cs_mixer", 10e-3, 10.1e-3),
        ("cs_min", 10.102e-3, 10e-3),
        ("cs_max", 10e-3, 10.102e-3),
        ("cg_mixer", 10.1e-3, 10e-3),
        ("cg_min", 10e-3, 10e-3),
        ("cg_max", 10e-3, 10.5e-3),
    ]

    # Run the bench
    figures, output = run_bench("pair_dc", CASES / "pair_square.sp", tmp_path)
    balances = figures["balance_pct"]
    assert len(balances) == 6, f"expected 6 balance_pct figures, got {balances}"

    # Compare each figure with its hand value
    for (cell, first, second), printed in zip(factors, balances):
        assert printed == pytest.approx(mismatch_pct(first, second), rel=1e-4, abs=1e-6), cell

    # Check the cases either side of the 1 % row, in both orders
    assert balances[0] < 1 < balances[1]
    assert balances[3] < 1 < balances[2]

    # Check that the servo sets each pair's total current
    totals = [float(a) + float(b) for a, b in re.findall(r"drain currents (\S+) (\S+) A", output)]
    expected = [2e-3, 105e-6, 2e-3, 2e-3, 105e-6, 2e-3]
    assert totals == pytest.approx(expected, rel=2e-3)
    print(f"pair_dc square-law pairs: {len(balances)} figures, totals {totals}")


def test_quad_offset_square_law_quads(tmp_path):
    # List the hand offsets in mV in the deck's print order
    expected = [0.49, -0.51, -0.49, 0.51, 0.0, 0.2]

    # Run the bench
    figures, _output = run_bench("quad_offset", CASES / "quad_square.sp", tmp_path)
    offsets = figures["offset_mv"]
    assert len(offsets) == 6, f"expected 6 offset_mv figures, got {offsets}"

    # Compare each figure with its hand value
    for index, (printed, value) in enumerate(zip(offsets, expected)):
        assert printed == pytest.approx(value, abs=1e-4), f"figure {index}"

    # Check the cases either side of the 0.5 mV row on both signs
    assert abs(offsets[0]) < 0.5 < abs(offsets[1])
    assert abs(offsets[2]) < 0.5 < abs(offsets[3])
    print(f"quad_offset square-law quads: {offsets}")


def test_quad_offset_dead_switch_fails(tmp_path):
    # Run the bench on a pair that never balances; a split with no slope may void the run
    try:
        figures, _output = run_bench("quad_offset", CASES / "quad_dead_switch.sp", tmp_path)
    except BenchError as failure:
        print(f"quad_offset dead switch: run void, {str(failure).splitlines()[0]}")
        return

    # Otherwise the dead pair's offset lies far past the row and the live ones stay put
    offsets = figures["offset_mv"]
    assert len(offsets) == 6, f"expected 6 offset_mv figures, got {offsets}"
    assert abs(offsets[0]) > 1e3
    assert offsets[1:] == pytest.approx([-0.51, -0.49, 0.51, 0.0, 0.2], abs=1e-4)
    print(f"quad_offset dead switch: {offsets[0]:.3g} mV, far past the row")


def test_gate_ac_series_rc(tmp_path):
    # Run the bench
    figures, _output = run_bench("gate_ac", CASES / "gate_rc.sp", tmp_path)

    # Compare each figure with its series resistor
    assert figures["input_gate_ohm"] == pytest.approx([9.99, 10.01], rel=1e-5)
    assert figures["switch_gate_ohm"] == pytest.approx([24.9, 25.1], rel=1e-5)
    assert figures["quasi_gate_ohm"] == pytest.approx([12.0], rel=1e-5)

    # Check the cases either side of each row
    assert figures["input_gate_ohm"][0] < 10 < figures["input_gate_ohm"][1]
    assert figures["switch_gate_ohm"][0] < 25 < figures["switch_gate_ohm"][1]
    print(f"gate_ac series RC: {figures['input_gate_ohm']} {figures['switch_gate_ohm']} {figures['quasi_gate_ohm']}")


def test_twin_ac_capacitors(tmp_path):
    # List the stand-in capacitors in fF in the deck's print order
    twins = [
        (20, 20.6), (30.93, 30), (25, 25),
        (10, 10.31), (10.3, 10), (12, 12.5),
        (103, 100), (400, 412.4), (200, 200),
        (15.465, 15), (26, 26.78),
        (5, 5), (8, 8),
        (100, 110), (220, 220),
        (75, 77.25), (49.485, 48), (45, 45),
        (42, 42), (21, 21.63), (17.8602, 17.34),
        (2000, 2000), (500, 500), (800, 800),
    ]

    # Run the bench
    figures, output = run_bench("twin_ac", CASES / "twin_caps.sp", tmp_path)
    mismatches = figures["twin_mismatch_pct"]
    assert len(mismatches) == len(twins), f"expected {len(twins)} figures, got {mismatches}"

    # Compare each figure and each capacitance with its hand value
    for index, ((first, second), printed) in enumerate(zip(twins, mismatches)):
        assert printed == pytest.approx(mismatch_pct(first, second), rel=1e-4, abs=1e-9), f"twin {index}"
    read = [(float(a), float(b)) for a, b in re.findall(r"capacitances \w (\S+) fF, \w (\S+) fF", output)]
    assert read == [pytest.approx(pair, rel=1e-4) for pair in twins]

    # Check the cases either side of the 3 % row, with the larger net first and second
    assert mismatches[0] < 3 < mismatches[1]
    assert mismatches[4] < 3 < mismatches[3]
    print(f"twin_ac capacitors: {len(mismatches)} figures, worst {max(mismatches):.4g} %")


def match_pct(values):
    """Hand value of the largest difference from the mean over the mean, in percent."""
    mean = sum(values) / len(values)
    return 100 * max(abs(value - mean) for value in values) / mean


def test_res_dc_plain_resistors(tmp_path):
    # List the stand-in resistors in ohm in the deck's print order
    arrays = [
        ("mixer", (1000, 1004.01)),
        ("bias", (5020, 5000)),
        ("min", (2008.1, 2000)),
        ("max", (10010, 9975, 10000, 10015)),
    ]

    # Run the bench
    figures, output = run_bench("res_dc", CASES / "res_plain.sp", tmp_path)
    matches = figures["res_match_pct"]
    assert len(matches) == len(arrays), f"expected {len(arrays)} res_match_pct figures, got {matches}"

    # Compare each figure and each resistance with its hand value
    for (cell, values), printed in zip(arrays, matches):
        assert printed == pytest.approx(match_pct(values), rel=1e-4, abs=1e-9), cell
    read = [tuple(float(value) for value in found.split())
            for found in re.findall(r"resistances ((?:\S+ )+)ohm", output)]
    assert read == [pytest.approx(values, rel=1e-6) for _cell, values in arrays]

    # Check the cases either side of the 0.2 % row, with the larger resistor first and second
    assert matches[1] < 0.2 < matches[0]
    assert matches[1] < 0.2 < matches[2]

    # Check that the worst of four is the second resistor, below the mean
    assert matches[3] == pytest.approx(0.25, rel=1e-4)
    print(f"res_dc plain resistors: {matches}")


def test_mim_ac_plain_capacitors(tmp_path):
    # List the stand-in capacitors in fF in the deck's print order
    arrays = [
        ("mixer", (1000, 1010.1)),
        ("min", (2019.9, 2000)),
        ("max", (1000, 990, 1004, 1006)),
    ]

    # Run the bench
    figures, output = run_bench("mim_ac", CASES / "mim_plain.sp", tmp_path)
    matches = figures["cap_match_pct"]
    assert len(matches) == len(arrays), f"expected {len(arrays)} cap_match_pct figures, got {matches}"

    # Compare each figure and each capacitance with its hand value
    for (cell, values), printed in zip(arrays, matches):
        assert printed == pytest.approx(match_pct(values), rel=1e-4, abs=1e-9), cell
    read = [tuple(float(value) for value in found.split())
            for found in re.findall(r"capacitances ((?:\S+ )+)fF", output)]
    assert read == [pytest.approx(values, rel=1e-4) for _cell, values in arrays]

    # Check the cases either side of the 0.5 % row, with the larger capacitor second and first
    assert matches[1] < 0.5 < matches[0]

    # Check that the worst of four is the second capacitor, below the mean
    assert matches[2] == pytest.approx(1.0, rel=1e-4)
    print(f"mim_ac plain capacitors: {matches}")


def test_mirror_dc_linear_sources(tmp_path):
    # List each stand-in's output factors and ratios in the deck's print order
    mirrors = [
        ("n_mixer", (8.0808, 8), (8, 8)),
        ("n_min", (0.9901,), (1,)),
        ("n_max", (8, 8, 7.9192), (8, 8, 8)),
        ("p_bias", (1, 2.0202), (1, 2)),
        ("p_min", (1,), (1,)),
        ("p_max", (8.0792, 8, 8), (8, 8, 8)),
        ("plain_n_bias", (1, 6.0606), (1, 6)),
        ("plain_n_min", (1.0099,), (1,)),
        ("plain_n_max", (7.9192, 8, 8), (8, 8, 8)),
        ("plain_p_bias", (5.9406,), (6,)),
        ("plain_p_min", (1,), (1,)),
        ("plain_p_max", (8, 8.0808, 8), (8, 8, 8)),
    ]

    # Run the bench
    figures, output = run_bench("mirror_dc", CASES / "mirror_linear.sp", tmp_path)
    errors = figures["ratio_error_pct"]
    assert len(errors) == len(mirrors), f"expected {len(mirrors)} ratio_error_pct figures, got {errors}"

    # Compare each figure with its hand value
    for (cell, factors, ratios), printed in zip(mirrors, errors):
        expected = 100 * max(abs(factor / ratio - 1) for factor, ratio in zip(factors, ratios))
        assert printed == pytest.approx(expected, rel=1e-4, abs=1e-9), cell

    # Check the cases either side of the 1 % row, with the worst output first, last and in the middle
    assert errors[1] < 1 < errors[0]
    assert errors[5] < 1 < errors[2]
    assert errors[3] > 1
    assert errors[7] < 1 < errors[6]
    assert errors[9] < 1 < errors[8]
    assert errors[11] > 1

    # Check that each servo sets its reference current within its finite loop gain
    references = [float(value) for value in re.findall(r"out1 \S+ of \S+ times (\S+) A", output)]
    assert references[:6] == pytest.approx([100e-6, 28e-6, 200e-6, 10e-6, 7e-6, 50e-6], rel=2e-2)

    # Check that each plain mirror's source sets its reference current exactly
    assert references[6:] == pytest.approx([10e-6, 28e-6, 25e-6, 10e-6, 7e-6, 6.25e-6], rel=1e-6)
    print(f"mirror_dc linear sources: {errors}")


# Boltzmann's constant over the electron charge, in V/K
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# Stand-in diodes: saturation current, emitter current, and each cell's E8 area in the deck's print order
DIODE_IS = 1e-20
EMITTER_CURRENT = 10e-6
PNP_AREAS = [("bias", 8), ("min", 7.198), ("max", 8.882)]


def test_pnp_dc_ideal_diodes(tmp_path):
    # Run the bench at the stand-in's default 27 C
    figures, output = run_bench("pnp_dc", CASES / "pnp_diodes.sp", tmp_path)
    ratios = figures["dvbe_ratio"]
    assert len(ratios) == len(PNP_AREAS), f"expected {len(PNP_AREAS)} dvbe_ratio figures, got {ratios}"

    # Compare each ratio with ln A and each VEB with the diode law
    thermal = BOLTZMANN_OVER_CHARGE * 300.15
    for index, (cell, area) in enumerate(PNP_AREAS):
        assert ratios[index] == pytest.approx(math.log(area), rel=1e-5), cell
        single = thermal * math.log(EMITTER_CURRENT / DIODE_IS + 1)
        eight = thermal * math.log(EMITTER_CURRENT / (DIODE_IS * area) + 1)
        assert figures["veb_e1"][index] == pytest.approx(single, rel=1e-5), cell
        assert figures["veb_e8"][index] == pytest.approx(eight, rel=1e-5), cell

    # Check the cases just past each end of the band and the one inside it
    assert ratios[1] < 1.975 < ratios[0] < 2.183 < ratios[2]
    print(f"pnp_dc ideal diodes: {ratios}")


def test_pnp_dc_follows_the_run_temperature(tmp_path):
    # Run the same diodes at 125 C, where a kT/q fixed at 27 C would give 1.33 times ln A
    hot = tmp_path / "pnp_diodes_hot.sp"
    hot.write_text(f'* The pnp_dc stand-in at 125 C\n.temp 125\n.include "{CASES / "pnp_diodes.sp"}"\n')
    figures, output = run_bench("pnp_dc", hot, tmp_path)

    # Expect the same ratios and the thermal voltage of 398.15 K
    expected = [math.log(area) for _cell, area in PNP_AREAS]
    assert figures["dvbe_ratio"] == pytest.approx(expected, rel=1e-5)
    thermal = float(re.search(r"thermal voltage (\S+) V", output).group(1))
    assert thermal == pytest.approx(BOLTZMANN_OVER_CHARGE * 398.15, rel=1e-5)
    print(f"pnp_dc at 125 C: kT/q {thermal} V, ratios {figures['dvbe_ratio']}")


# Bench, stand-in file that lacks a cell the bench places, and that cell
MISSING_CELLS = [
    ("pair_dc", "pair_missing_cell.sp", "diff_pair_cg_max"),
    ("quad_offset", "pair_square.sp", "switch_quad_mixer"),
    ("gate_ac", "pair_square.sp", "switch_quad_mixer"),
    ("twin_ac", "gate_rc.sp", "diff_pair_cs_min"),
    ("res_dc", "res_missing_cell.sp", "res_array_max"),
    ("mirror_dc", "mirror_missing_cell.sp", "cascode_mirror_p_max"),
    ("mim_ac", "mim_missing_cell.sp", "mim_array_max"),
    ("pnp_dc", "pnp_missing_cell.sp", "pnp_array_max"),
]


@pytest.mark.parametrize("bench, stand_in, cell", MISSING_CELLS, ids=[case[0] for case in MISSING_CELLS])
def test_bench_fails_on_a_missing_cell(bench, stand_in, cell, tmp_path):
    # Expect a void run that names the missing cell
    with pytest.raises(BenchError) as failure:
        run_bench(bench, CASES / stand_in, tmp_path)
    assert cell in str(failure.value)
    print(f"{bench} without {cell}: failed as expected, {str(failure.value).splitlines()[0]}")
