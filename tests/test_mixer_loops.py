"""Loop gains of the mixer's bias loops: the breaks, the reader, the committed figures and a live run.

The reader of both AC runs is held to the bias loop study's, whose stand-in
loop has a phase margin known by hand, on that stand-in's own run. The
committed figures come from python3 -m clarm.study.mixer_loops, and one
loop at tt runs live, which takes seconds.
"""

import numpy as np
import pytest

from clarm import results
from clarm.analysis.design import table_design
from clarm.analysis.devices import DeviceTable
from clarm.results import CheckError
from clarm.study import bias_loop, mixer_loops, schematic
from clarm.study.runs import model_header
from conftest import CASES

STAND_IN = CASES / "bias_loop" / "two_pole_loop.sp"

# Fingers that each break moves: the cascode's two, and one each of the amplifier's output side
MOVED = {"input": 2, "quasi": 3}

# Agreement of a live run with the committed phase margin, in degrees
LIVE_DEGREES = 0.5


@pytest.fixture(scope="module")
def text():
    return schematic.template_text()


@pytest.mark.parametrize("loop", list(mixer_loops.LOOPS))
def test_break_moves_every_driver_of_the_loop_node(text, loop):
    device, node = mixer_loops.LOOPS[loop]
    broken, moved = bias_loop.break_loop(text, device=device, node=node, cell="mixer")
    print(f"{loop} loop: {moved} fingers moved off {node}")
    assert moved == MOVED[loop]
    assert f"VPROBE LOOP_RETURN {node} DC 0 AC 1" in broken


@pytest.mark.parametrize("loop, line", [("input", "XCASCODE_0 B1"), ("quasi", "XLOOP_LOAD_B_0 BQ")])
def test_a_template_without_the_driver_is_refused(text, loop, line):
    # Move one driver's drain elsewhere, so that the break cannot find every driver on the node
    device, node = mixer_loops.LOOPS[loop]
    edited = text.replace(line, line.replace(f" {node}", " ELSEWHERE"), 1)
    assert edited != text
    with pytest.raises(CheckError, match="neither its drain nor its source"):
        bias_loop.break_loop(edited, device=device, node=node, cell="mixer")


def test_reader_matches_the_bias_loop_studys_on_its_stand_in(tmp_path):
    # Run the hand-known stand-in loop as the bias loop study does, then read its runs with both readers
    print(f"running {STAND_IN.name} in ngspice")
    bias_loop.run_point(tmp_path, "stand_in", "", STAND_IN.read_text(), "")
    frequencies, gains, _impedances = bias_loop.loop_gain(tmp_path / "probe")
    same_frequencies, same_gains = mixer_loops.loop_gain(tmp_path / "probe", "G")
    assert np.array_equal(frequencies, same_frequencies)
    assert np.allclose(gains, same_gains, rtol=1e-12)
    print(bias_loop.margins(same_frequencies, same_gains))


def test_committed_results_belong_to_this_template(text):
    found = results.read_mixer_loops(text)
    corners = set(bias_loop.corners(mixer_loops.LIMITS))
    assert {(loop, corner) for loop, corner, _figure in found} == {(loop, corner) for loop in mixer_loops.LOOPS
                                                                  for corner in corners}


def test_every_loop_keeps_45_degrees_of_phase_margin(text):
    found = results.read_mixer_loops(text)
    for line in results.mixer_loop_table(found):
        print(line)
    assert not results.mixer_loop_misses(found)


def test_results_of_another_template_are_refused(text):
    with pytest.raises(CheckError, match="belongs to another"):
        results.read_mixer_loops(text + "* changed\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no netlist digest"),
    (lambda lines: lines + ["input,tt,phase_margin_deg,ninety"], "unparsed line"),
    (lambda lines: lines + ["input,tt,phase_margin_deg,nan"], "not finite"),
    (lambda lines: lines + ["output,tt,phase_margin_deg,90"], "unparsed line"),
    (lambda lines: lines[:3], "no header"),
])
def test_garbled_results_are_refused(tmp_path, text, edit, message):
    lines = results.MIXER_LOOPS.read_text().splitlines()
    path = tmp_path / "mixer_loops.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(CheckError, match=message):
        results.read_mixer_loops(text, path)


def test_missing_results_are_refused(tmp_path, text):
    with pytest.raises(CheckError, match="missing"):
        results.read_mixer_loops(text, tmp_path / "mixer_loops.csv")


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_margin_just_under_45_degrees_is_a_miss_in_both_orders(order):
    values = [("input", "tt", 44.99), ("quasi", "tt", 45.01)]
    if order == "high first":
        values.reverse()
    found = {(loop, corner, "phase_margin_deg"): value for loop, corner, value in values}
    assert results.mixer_loop_misses(found) == [("input", "tt", 44.99)]


def test_live_quasi_loop_at_tt_matches_the_committed_run(tmp_path, text):
    table = DeviceTable.load(schematic.TABLE)
    header = model_header(*bias_loop.corners(mixer_loops.LIMITS)["tt"])
    print("running the quasi loop at tt")
    found = mixer_loops.run_loop(tmp_path, "quasi", "tt", header, schematic.guides(table, table_design(table), "tt"),
                                 text)
    committed = results.read_mixer_loops(text)[("quasi", "tt", "phase_margin_deg")]
    print(f"phase margin live {found['phase_margin_deg']:.3f}, committed {committed:.3f} deg")
    assert found["phase_margin_deg"] == pytest.approx(committed, abs=LIVE_DEGREES)
