"""Bias block netlist against the hand analysis at tt.

The test renders the bias block from sizing/bias.yaml as make netlists does,
runs the real dc bench at tt, 27 C and 1.8 V with the kit's models in a run
folder laid out as signoff lays it, and holds its outputs to the hand
analysis: the branch current kT/q ln 8 over the drawn resistor, and each
output at its whole ratio of the branch current.
"""

import math
import os
import shutil
import subprocess

import pytest

from clarm import sizing
from clarm.analysis import design
from clarm.study import gm_study
from clarm.study.runs import SPICEINIT, model_header
from clarm.netlist.render import render_block
from conftest import ROOT

SIZING = ROOT / "sizing" / "bias.yaml"
DECK = ROOT / "benches" / "bias_dc.sp"
K_OVER_Q = 8.617333262e-5

# Outputs as the dc bench writes them, and their ratios to the branch current
OUTPUTS = ("sinks", "sources", "input", "node", "quasi", "switch")
POINT_VECTORS = ["v(xdut.ea)", "v(xdut.e8)", "v(temperature)", "i(vdd)"] + [f"i(vib_{name})" for name in OUTPUTS]

# Agreement with the hand: the branch current, and each output's ratio
BRANCH_TOLERANCE = 0.05
RATIO_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("bias_dc")
    document = sizing.read_yaml(SIZING, "sizing file")
    netlist = render_block(document, sizing.load(SIZING))
    assert netlist is not None, "templates/bias.spice.j2 is missing"

    # Lay out the run folder as signoff does, header, cell and the bench's own lines
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = model_header("tt", "typical", 1.8, 27.0) + netlist + DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(deck)
    print(f"running the dc bench on the bias at tt in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder)))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    return document, folder


def read_point(folder):
    """The single row of dc_point.txt by vector name."""
    lines = (folder / "dc_point.txt").read_text().splitlines()
    names, values = lines[0].split(), [float(field) for field in lines[1].split()]
    assert names == ["vdd", *POINT_VECTORS], names
    return dict(zip(names, values))


def test_branch_current_is_the_hand_ptat_current(point):
    # Take the switch output, one branch current, against kT/q ln 8 over the drawn resistor
    document, folder = point
    found = read_point(folder)
    resistor = document["cells"]["bias_resistor"]
    ohm = resistor["units"] * (gm_study.UNIT_HEAD_OHM + gm_study.UNIT_SLOPE_OHM * resistor["unit_length"])
    hand = K_OVER_Q * (27.0 + 273.15) * math.log(8) / ohm
    simulated = found["i(vib_switch)"]
    print(f"branch current: hand {1e6 * hand:.3f} uA over {ohm:.1f} ohm, simulation {1e6 * simulated:.3f} uA")
    assert simulated == pytest.approx(hand, rel=BRANCH_TOLERANCE)


def test_each_output_keeps_its_ratio(point):
    # Hold every output at its whole ratio of the branch current, in magnitude
    document, folder = point
    found = read_point(folder)
    branch = abs(found["i(vib_switch)"])
    for name in OUTPUTS:
        ratio = abs(found[f"i(vib_{name})"]) / branch
        print(f"IB_{name.upper()}: {1e6 * abs(found[f'i(vib_{name})']):.3f} uA, {ratio:.4f} of the branch, "
              f"hand {design.BIAS_OUTPUTS[name]}")
        assert ratio == pytest.approx(design.BIAS_OUTPUTS[name], rel=RATIO_TOLERANCE)
        assert document["outputs_ua"][name] == pytest.approx(10.0 * design.BIAS_OUTPUTS[name])


def test_delta_vbe_is_near_ln_8(point):
    # Read delta-VBE over kT/q at the corner's own operating point
    _document, folder = point
    found = read_point(folder)
    ratio = (found["v(xdut.ea)"] - found["v(xdut.e8)"]) / (K_OVER_Q * (found["v(temperature)"] + 273.15))
    print(f"delta-VBE over kT/q {ratio:.4f}, ln 8 = {math.log(8):.4f}")
    assert found["v(temperature)"] == pytest.approx(27.0)
    assert 1.975 <= ratio <= 2.183


def test_sweep_points_hold_their_supply(point):
    # Require each point of the sweep to run at its own supply
    _document, folder = point
    for supply in ("1.62", "1.80", "1.98"):
        lines = (folder / f"dc_{supply}.txt").read_text().splitlines()
        value = float(lines[1].split()[0])
        print(f"sweep point {supply} V: supply {value:.4f} V")
        assert value == pytest.approx(float(supply), abs=1e-3)
