"""Differential pair template in both polarities.

The mixer's quasi pair is a pfet common-gate pair and its followers a pfet
common-source pair, so diff_pair renders a pfet form on an n-well tied to
VDD. The tests render both forms, hold the pfet form's devices, bodies and
dummies to the template's rule, refuse a pfet layout, and run each pfet
device of a pair against one lone finger at the same bias, which catches a
lost island or finger.
"""

import re
import subprocess

import pytest

from clarm import sizing
from clarm.study.runs import SPICEINIT, model_header
from clarm.layout.primitives import generate
from clarm.layout.magic import LayoutError
from clarm.netlist.render import render

PAIR = {"primitive": "diff_pair", "common": "source", "finger_width": 1.0, "length": 0.15, "fingers": 3}

# Agreement of a device's current with fingers times one lone finger's
FINGER_TOLERANCE = 0.005


def checked(**changes):
    return sizing.check_cell("pair", dict(PAIR, **changes))


def devices(text):
    """Instance lines as (name, drain, gate, source, body, model)."""
    return [re.match(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) W=", line).groups()
            for line in text.splitlines() if line.startswith("X")]


def test_pair_is_nfet_unless_told():
    sizes = checked()
    assert sizes["polarity"] == "n"
    text = render("pair", sizes)
    assert text.splitlines()[[line.startswith(".subckt") for line in text.splitlines()].index(True)] == \
        ".subckt pair DA DB GA GB SA SB VSS"
    assert {found[5] for found in devices(text)} == {"sky130_fd_pr__nfet_01v8"}
    assert {found[4] for found in devices(text)} == {"VSS"}


@pytest.mark.parametrize("common, ports", [("source", "DA DB GA GB SA SB VSS VDD"), ("gate", "DA DB G SA SB VSS VDD")])
def test_pfet_pair_stands_on_vdd(common, ports):
    text = render("pair", checked(common=common, polarity="p"))
    print(text)
    assert f".subckt pair {ports}" in text
    found = devices(text)
    assert {device[5] for device in found} == {"sky130_fd_pr__pfet_01v8"}
    assert {device[4] for device in found} == {"VDD"}
    dummies = [device for device in found if device[0].startswith("DUMMY")]
    fingers = [device for device in found if not device[0].startswith("DUMMY")]
    assert len(dummies) == 2 * 2 * 2 and len(fingers) == 2 * 2 * PAIR["fingers"]

    # Hold every dummy off on VDD, its drain and source on one net
    for _name, drain, gate, source, _body, _model in dummies:
        assert gate == "VDD" and drain == source


def test_unknown_polarity_fails():
    with pytest.raises(sizing.SizingError, match="polarity"):
        checked(polarity="x")


def test_pfet_pair_layout_is_refused():
    with pytest.raises(LayoutError, match="nfet pairs only"):
        generate("pair", checked(polarity="p"))


def test_pfet_device_carries_its_fingers_current(tmp_path):
    # Bias both devices of a common-source pfet pair and one lone finger alike
    text = render("pair", checked(polarity="p"))
    deck = model_header("tt", "typical", 1.8, 27.0) + text + """
VDD vdd 0 1.8
VGATE gate 0 0.9
VDA vdd_a da 0
VDB vdd_b db 0
VA vdd_a 0 0.9
VB vdd_b 0 0.9
XPAIR da db gate gate vdd vdd 0 vdd pair
VLONE lone_drain lone 0
VLONE_DRAIN lone_drain 0 0.9
XLONE lone gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.control
op
print i(vda) i(vdb) i(vlone)
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"(i\(v\w+\)) = (\S+)", result.stdout))
    lone = float(values["i(vlone)"])
    for name in ("i(vda)", "i(vdb)"):
        device = float(values[name])
        ratio = device / (2 * PAIR["fingers"] * lone)
        print(f"{name}: {device:.6e} A against {2 * PAIR['fingers']} fingers of {lone:.6e} A, ratio {ratio:.5f}")
        assert ratio == pytest.approx(1, abs=FINGER_TOLERANCE)
