"""Loop gain of the bias's amplifier, its margin reader, its probe and its committed results.

The reader tests build loop gains with numpy whose unity frequency and
phase margin are known by hand. The probe test runs the stand-in loop
tests/cases/bias_loop/two_pole_loop.sp, two ideal poles through a node G, in
ngspice through the study's own break, decks and reader. The last tests
hold the committed clarm/analysis/data/bias_loop.csv to the rendered
netlist and every point to a phase margin of 45 degrees.
"""

import math

import numpy as np
import pytest

from clarm.results import CheckError
from clarm.study import bias_crossings, bias_loop
from conftest import CASES

STAND_IN = CASES / "bias_loop" / "two_pole_loop.sp"

# Two-pole loop of the reader tests, 60 dB with poles at 1 kHz and 1 MHz
GAIN = 1000.0
FIRST_POLE = 1e3
SECOND_POLE = 1e6

# Its unity frequency solves (1 + f^2 / 1 kHz^2) (1 + f^2 / 1 MHz^2) = 1000^2, and its margin is
# 180 - atan(f / 1 kHz) - atan(f / 1 MHz)
UNITY_HZ = 786.1509e3
MARGIN_DEG = 51.9002

# Stand-in loop of 60 dB with poles at 1 kHz and 2 MHz, G's own side a pole at 1 MHz
STAND_IN_UNITY_HZ = 910.1793e3
STAND_IN_MARGIN_DEG = 65.5932
STAND_IN_GATE_POLE_HZ = 1e6
STAND_IN_GATE_LAG_DEG = 42.3078

# Agreement of the reader with the hand answer at 50 points a decade, and of the probe run
READER_FREQUENCY = 1e-3
READER_DEGREES = 0.05
PROBE_SHARE = 0.02
PROBE_DEGREES = 1.0


def sweep(start=1e-3, stop=1e10, per_decade=50):
    """Frequencies of the study's sweep."""
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def two_pole(frequencies, gain=GAIN, first=FIRST_POLE, second=SECOND_POLE):
    return gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def hand_answer(gain, first, second):
    """Unity frequency and phase margin of a two-pole loop, from the quadratic in f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))


def test_the_hand_answers_solve_their_loops():
    # Check the constants against the closed form, and that the crossing is at unity
    for (gain, first, second), (unity, margin) in (((GAIN, FIRST_POLE, SECOND_POLE), (UNITY_HZ, MARGIN_DEG)),
                                                   ((GAIN, FIRST_POLE, 2e6), (STAND_IN_UNITY_HZ,
                                                                              STAND_IN_MARGIN_DEG))):
        found_unity, found_margin = hand_answer(gain, first, second)
        print(f"{gain:g}, {first:g} Hz, {second:g} Hz: unity {found_unity:.1f} Hz, margin {found_margin:.4f} deg")
        assert found_unity == pytest.approx(unity, rel=1e-6)
        assert found_margin == pytest.approx(margin, abs=1e-3)
        assert abs(two_pole(np.array([unity]), gain, first, second)[0]) == pytest.approx(1, rel=1e-5)
    assert math.degrees(math.atan(STAND_IN_UNITY_HZ / STAND_IN_GATE_POLE_HZ)) == pytest.approx(STAND_IN_GATE_LAG_DEG,
                                                                                                abs=1e-3)


def test_two_pole_loop_gives_its_hand_margin():
    frequencies = sweep()
    found = bias_loop.margins(frequencies, two_pole(frequencies))
    print(found)
    assert found["dc_gain_db"] == pytest.approx(60, abs=1e-6)
    assert found["unity_hz"] == pytest.approx(UNITY_HZ, rel=READER_FREQUENCY)
    assert found["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=READER_DEGREES)
    assert found["crossings"] == 1
    assert found["peak_db"] == pytest.approx(0, abs=1e-9)


def test_sweep_that_ends_just_past_unity_gives_the_same_margin():
    # Cut the sweep one point past the crossing
    frequencies = sweep()
    past = int(np.argmax(np.abs(two_pole(frequencies)) < 1))
    frequencies = frequencies[:past + 1]
    found = bias_loop.margins(frequencies, two_pole(frequencies))
    print(f"last point {frequencies[-1]:.1f} Hz, {20 * math.log10(abs(two_pole(frequencies)[-1])):.4f} dB: {found}")
    assert found["unity_hz"] == pytest.approx(UNITY_HZ, rel=READER_FREQUENCY)
    assert found["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=READER_DEGREES)


def test_loop_below_unity_is_refused():
    frequencies = sweep()
    with pytest.raises(CheckError, match="never reaches unity"):
        bias_loop.margins(frequencies, two_pole(frequencies, gain=0.5))


def test_loop_above_unity_to_the_sweeps_end_is_refused():
    frequencies = sweep(stop=1e5)
    with pytest.raises(CheckError, match="stays above unity up to 1e\\+05 Hz"):
        bias_loop.margins(frequencies, two_pole(frequencies))


def test_positive_feedback_is_refused():
    frequencies = sweep()
    with pytest.raises(CheckError, match="feedback is positive"):
        bias_loop.margins(frequencies, -two_pole(frequencies))


def test_sweep_that_starts_past_the_first_pole_is_refused():
    frequencies = sweep(start=100)
    with pytest.raises(CheckError, match="not flat"):
        bias_loop.margins(frequencies, two_pole(frequencies))


def test_peak_back_above_unity_gives_three_crossings_and_the_lowest_margin():
    # Take 40 dB with a pole at 1 kHz and a resonance of Q 20 at 1 MHz, which lifts the gain back to 6 dB there
    def resonant(frequencies):
        ratio = frequencies / 1e6
        return 100 / ((1 + 1j * frequencies / 1e3) * (1 - ratio ** 2 + 1j * ratio / 20))

    # Find the crossings by bisection on a fine grid, a method of their own
    def level(frequency):
        return abs(resonant(np.array([frequency]))[0]) - 1

    margins = []
    fine = sweep(per_decade=2000)
    levels = np.abs(resonant(fine)) - 1
    for index in np.nonzero(np.sign(levels[:-1]) != np.sign(levels[1:]))[0]:
        low, high = fine[index], fine[index + 1]
        for _step in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if level(middle) * levels[index] > 0 else (low, middle)
        ratio = low / 1e6
        phase = -math.degrees(math.atan(low / 1e3)) - math.degrees(math.atan2(ratio / 20, 1 - ratio ** 2))
        margins.append(180 + phase)
    print(f"crossings by bisection: {', '.join(f'{margin:.2f} deg' for margin in margins)}")
    assert len(margins) == 3

    # Read the loop at 1000 points a decade, since the phase turns fast in the resonance
    frequencies = sweep(per_decade=1000)
    found = bias_loop.margins(frequencies, resonant(frequencies))
    print(found)
    assert found["crossings"] == 3
    assert found["phase_margin_deg"] == pytest.approx(min(margins), abs=0.5)
    assert found["phase_margin_deg"] < 0


def test_peak_over_dc_is_reported():
    # Take a resonance of Q 4 at 10 Hz ahead of the 1 kHz pole, which peaks Q / sqrt(1 - 1 / 4 Q^2) over DC
    # at 9.84 Hz; the reader gives the highest point of the sweep, 0.07 dB lower at 10 Hz
    frequencies = sweep()
    ratio = frequencies / 10
    gains = two_pole(frequencies) / (1 - ratio ** 2 + 1j * ratio / 4)
    found = bias_loop.margins(frequencies, gains)
    print(found)
    assert found["peak_db"] == pytest.approx(20 * math.log10(4 / math.sqrt(1 - 1 / 64)), abs=0.1)


def test_gate_side_gives_its_pole_and_lag():
    frequencies = sweep()
    impedances = 1e4 / (1 + 1j * frequencies / STAND_IN_GATE_POLE_HZ)
    found = bias_loop.gate_side(frequencies, impedances, STAND_IN_UNITY_HZ)
    print(found)
    assert found["gate_pole_hz"] == pytest.approx(STAND_IN_GATE_POLE_HZ, rel=READER_FREQUENCY)
    assert found["gate_lag_deg"] == pytest.approx(STAND_IN_GATE_LAG_DEG, abs=READER_DEGREES)


def test_gate_side_without_a_pole_is_refused():
    frequencies = sweep()
    with pytest.raises(CheckError, match="never falls 45 degrees"):
        bias_loop.gate_side(frequencies, np.full(len(frequencies), 1e4 + 0j), STAND_IN_UNITY_HZ)


def write_sweep(path, frequencies, vectors):
    """A wrdata file of complex vectors as ngspice writes it under wr_singlescale and wr_vecnames."""
    names = list(vectors)
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join(f"{value:.8e}" for value in [frequency, *(part for name in names
                                                               for part in (vectors[name][index].real,
                                                                            vectors[name][index].imag))])
            for index, frequency in enumerate(frequencies)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


@pytest.fixture
def sweep_lines(tmp_path):
    frequencies = sweep(stop=1e3, per_decade=2)
    vectors = {name: np.linspace(1, 2, len(frequencies)) * (1 + 0.5j) for name in bias_loop.VECTORS}
    path = tmp_path / "voltage_injection.txt"
    write_sweep(path, frequencies, vectors)
    return path.read_text().splitlines()


def test_sweep_file_reads_back(tmp_path, sweep_lines):
    path = tmp_path / "voltage_injection.txt"
    frequencies, vectors = bias_loop.read_sweep(path)
    print(f"{len(frequencies)} points, first {vectors['v(xdut.g)'][0]}")
    assert frequencies[0] == pytest.approx(1e-3)
    assert vectors["i(v.xdut.vprobe)"][0] == pytest.approx(1 + 0.5j)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: ["frequency v(xdut.g) v(xdut.g)"] + lines[1:], "header"),
    (lambda lines: lines + ["1e4 1 2 3 4 5"], "6 columns, expected 7"),
    (lambda lines: lines + ["1e4 1 2 3 4 5 six"], "unparsed line"),
    (lambda lines: lines + ["1e4 1 2 3 nan 5 6"], "not finite"),
    (lambda lines: lines + [lines[-1]], "do not rise"),
    (lambda lines: lines[:2], "at least 2"),
])
def test_garbled_sweep_file_is_refused(tmp_path, sweep_lines, edit, message):
    path = tmp_path / "voltage_injection.txt"
    lines = edit(sweep_lines)
    path.write_text("\n".join(lines) + "\n" if lines else "")
    with pytest.raises(CheckError, match=message):
        bias_loop.read_sweep(path)


def test_missing_sweep_file_is_refused(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        bias_loop.loop_gain(tmp_path)


@pytest.fixture(scope="module")
def text():
    return bias_crossings.netlist()


def test_break_moves_every_drive_drain_and_keeps_the_rest(text):
    broken, moved = bias_loop.break_loop(text)
    print(f"{moved} DRIVE fingers moved")
    drives = [line.split() for line in text.splitlines() if line.startswith("XDRIVE_")]
    assert moved == len(drives) > 0 and all(tokens[1] == "G" for tokens in drives)

    # Compare line by line, where only the drives' drains change and the probe comes ahead of .ends bias
    before, after = text.splitlines(), broken.splitlines()
    probe = bias_loop.PROBE.format(ret="LOOP_RETURN", node="G").splitlines()
    end = before.index(".ends bias")
    assert after[end:end + len(probe)] == probe
    assert after[:end] + after[end + len(probe):] == [
        line.replace(" G ", " LOOP_RETURN ", 1) if line.startswith("XDRIVE_") else line for line in before]
    assert any(line.startswith("XDUMMY_DRIVE_") and line.split()[1] == "G" for line in after)


def test_break_moves_the_source_of_a_finger_listed_flipped(text):
    flipped = text.replace("XDRIVE_1_0 G Z VSS VSS ", "XDRIVE_1_0 VSS Z G VSS ")
    broken, moved = bias_loop.break_loop(flipped)
    lines = [line for line in broken.splitlines() if line.startswith("XDRIVE_")]
    print("\n".join(lines))
    assert moved == 2
    assert any(line.startswith("XDRIVE_0_0 LOOP_RETURN Z VSS VSS ") for line in lines)
    assert any(line.startswith("XDRIVE_1_0 VSS Z LOOP_RETURN VSS ") for line in lines)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XDRIVE_", "XPULL_"), "no DRIVE device lines"),
    (lambda text: text.replace("XDRIVE_0_0 G ", "XDRIVE_0_0 Z "), "XDRIVE_0_0 has neither its drain nor"),
    (lambda text: text.replace("XDRIVE_0_0 G Z VSS ", "XDRIVE_0_0 G Z G "), "XDRIVE_0_0 has neither its drain nor"),
    (lambda text: text.replace(".ends bias\n", "RUSED LOOP_RETURN VSS 1\n.ends bias\n"), "in use"),
    (lambda text: text.replace(".ends bias\n", ""), "no single .subckt bias"),
])
def test_a_netlist_that_cannot_be_broken_is_refused_in_one_line(text, edit, message):
    with pytest.raises(CheckError, match=message) as error:
        bias_loop.break_loop(edit(text))
    print(error.value)
    assert "\n" not in str(error.value)


def test_bench_loads_are_taken_from_the_dc_bench():
    circuit = bias_loop.bench_circuit()
    print(f"{len(circuit.splitlines())} lines of benches/bias_dc.sp")
    for name in ("XDUT", "XLOAD_SINKS", "VIB_INPUT", "VIB_QUASI", "XLOAD_NODE", "XLOAD_SWITCH", "XLOAD_SOURCES"):
        assert any(line.startswith(f"{name} ") for line in circuit.splitlines()), name
    assert ".control" not in circuit


def test_corner_of_mixed_resistors_and_capacitors_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "high"\n'
                      'cap = "low"\n')
    with pytest.raises(CheckError, match="pairs res high with cap low"):
        bias_loop.corners(limits)


def test_points_are_the_three_corners_and_six_crossings():
    found = bias_loop.points()
    print(found)
    assert list(found)[:3] == ["tt", "ss_hot_low", "ff_cold_high"]
    assert found["tt"] == ("tt", "typical", 1.8, 27.0)
    assert found["ss_hot_low"] == ("ss", "high", 1.62, 125.0)
    assert found["ff_cold_high"] == ("ff", "low", 1.98, -40.0)
    assert {name: found[name] for name in bias_crossings.CROSSINGS} == bias_crossings.CROSSINGS


def test_probe_reads_the_stand_in_loop(tmp_path):
    # Run the stand-in through the study's own break, decks, operating-point check and reader
    print(f"running {STAND_IN.name} in ngspice")
    found = bias_loop.run_point(tmp_path, "stand_in", "", STAND_IN.read_text(), "")
    print(found)
    assert 10 ** (found["dc_gain_db"] / 20) == pytest.approx(GAIN, rel=PROBE_SHARE)
    assert found["unity_hz"] == pytest.approx(STAND_IN_UNITY_HZ, rel=PROBE_SHARE)
    assert found["phase_margin_deg"] == pytest.approx(STAND_IN_MARGIN_DEG, abs=PROBE_DEGREES)
    assert found["crossings"] == 1
    assert found["gate_pole_hz"] == pytest.approx(STAND_IN_GATE_POLE_HZ, rel=PROBE_SHARE)
    assert found["gate_lag_deg"] == pytest.approx(STAND_IN_GATE_LAG_DEG, abs=PROBE_DEGREES)


def test_committed_results_belong_to_this_netlist(text):
    found = bias_loop.read_results(text)
    print("\n".join(bias_loop.table_lines(found)))
    assert len(found) == len(bias_loop.points()) * len(bias_loop.FIGURES)


def test_every_point_keeps_45_degrees_of_phase_margin(text):
    found = bias_loop.read_results(text)
    for name, margin in bias_loop.misses(found):
        print(f"{name}: phase margin {margin:.1f} deg")
    assert bias_loop.misses(found) == []


def test_results_of_another_netlist_are_refused(text):
    with pytest.raises(CheckError, match="another bias netlist"):
        bias_loop.read_results(text + "* changed\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no netlist digest"),
    (lambda lines: lines[:2] + ["point,value"] + lines[3:], "no header"),
    (lambda lines: lines + ["tt,unity_hz,fast"], "unparsed line"),
    (lambda lines: lines + ["nowhere,unity_hz,1e6"], "unparsed line"),
    (lambda lines: lines + ["tt,unity_hz,inf"], "not finite"),
    (lambda lines: [line for line in lines if not line.startswith("slow_cold,phase_margin_deg")],
     "no phase_margin_deg at slow_cold"),
])
def test_garbled_results_are_refused(tmp_path, text, edit, message):
    lines = bias_loop.RESULTS.read_text().splitlines()
    path = tmp_path / "bias_loop.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(CheckError, match=message):
        bias_loop.read_results(text, path)


def test_missing_results_are_refused(tmp_path, text):
    with pytest.raises(CheckError, match="missing"):
        bias_loop.read_results(text, tmp_path / "bias_loop.csv")


@pytest.mark.parametrize("order", [(44.9, 45.1), (45.1, 44.9)])
def test_margin_just_under_45_degrees_is_a_miss_in_both_orders(order):
    names = list(bias_loop.points())
    found = {(name, "phase_margin_deg"): 60.0 for name in names}
    found[(names[0], "phase_margin_deg")], found[(names[1], "phase_margin_deg")] = order
    missed = bias_loop.misses(found)
    print(f"margins {order}: missed {missed}")
    assert missed == [(names[order.index(44.9)], 44.9)]
