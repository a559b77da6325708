"""Kit behaviour of res_xhigh_po over temperature."""

import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "kit"
DECK = CASES / "res_xhigh_po_temperature.sp"
PRINTED = CASES / "printed_points.txt"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
TIMEOUT_SECONDS = 120

# Points of the deck in print order, as (temperature in C, drive in V)
POINTS = [(27.0, 1.0), (125.0, -1.0), (-40.0, 1.0)]
FIELDS = ("point", "temperature_c", "drive_v", "kit_ohm", "control_ohm")

# Card coefficients of the res_xhigh_po body at the typical sheet
TC1 = -2.47e-3
TC2 = 2.7e-6
TNOM = 25.0
CONTROL_OHM = 10e3

# Hold the kit's ratios to R(27 C) in a tight band around today's 0.997975 and 0.999693,
# so that a change of the kit or of ngspice fails. The card would give 0.784 and 1.178.
HOT_BOUNDS = (0.9979, 0.9981)
COLD_BOUNDS = (0.9996, 0.9998)

# Printed values are exact to 12 digits, and a tnom of 27 C would move the hot ratio by 8e-6
CONTROL_TOLERANCE = 1e-7


class KitError(Exception):
    """The deck ran but its points are missing, garbled or out of bounds."""


def build_deck(workdir):
    """Write the deck with the kit's library path in place."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = os.path.join(root, LIBRARY)
    if not os.path.isfile(library):
        pytest.fail(f"kit library {library} is missing")

    # Fill in the library
    text = DECK.read_text()
    assert "{library}" in text, f"{DECK.name} has no {{library}} to replace"
    deck = workdir / DECK.name
    deck.write_text(text.replace("{library}", library))
    return deck


def run_deck(workdir, timeout=TIMEOUT_SECONDS):
    """Run the deck once in batch mode; return its output."""
    # Fail rather than raise KitError, so a missing tool or a hung run is never an expected failure
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # Pin ngspice to one thread and the kit's compatibility mode, as signoff does
    (workdir / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(workdir), SPICE_USERINIT_DIR=str(workdir))

    # Run the deck
    deck = build_deck(workdir)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {timeout} s on {deck.name}")
    output = result.stdout + result.stderr
    (workdir / "res_xhigh_po_temperature.log").write_text(output)

    # Reject a failed run
    if result.returncode != 0:
        raise KitError(f"ngspice exit {result.returncode}\n{output}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise KitError("ngspice error\n" + "\n".join(errors))
    return output


def parse_points(output):
    """Return one dictionary of FIELDS for each printed point, in print order."""
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
    points = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue

        # Read one value
        match = pattern.match(line)
        if not match:
            raise KitError(f"unparsed point line: {line!r}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise KitError(f"value is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise KitError(f"value is not finite: {line!r}")

        # Start a point, numbered from 1 without a gap
        if name == "point":
            if value != len(points) + 1:
                raise KitError(f"point {value:g} follows point {len(points)}")
            points.append({"point": value})
            continue

        # Add a value to the open point
        if not points:
            raise KitError(f"{name} printed before any point")
        if name in points[-1]:
            raise KitError(f"{name} printed twice in point {len(points)}")
        points[-1][name] = value

    # Require every point with every value
    if len(points) != len(POINTS):
        raise KitError(f"expected {len(POINTS)} points, got {len(points)}")
    for point in points:
        missing = [name for name in FIELDS if name not in point]
        if missing:
            raise KitError(f"point {point['point']:g} lacks {', '.join(missing)}")
    return points


def card_factor(temperature):
    """Hand value of the card's body resistance over its value at tnom."""
    difference = temperature - TNOM
    return 1 + TC1 * difference + TC2 * difference * difference


def judge_points(points):
    """Check each point against what was asked; return the ratios to the first point."""
    reference = points[0]
    hand_reference = card_factor(POINTS[0][0])
    ratios = []
    for point, (temperature, drive) in zip(points, POINTS):
        number = int(point["point"])

        # Check the temperature and drive that the point ran at
        if abs(point["temperature_c"] - temperature) > 1e-9:
            raise KitError(f"point {number} ran at {point['temperature_c']:g} C, asked {temperature:g} C")
        if abs(point["drive_v"] - drive) > 1e-9:
            raise KitError(f"point {number} drove {point['drive_v']:g} V, asked {drive:g} V, "
                           "so its alterparam did not take")

        # Check the control resistor against the card's coefficients
        hand = card_factor(temperature)
        if not math.isclose(point["control_ohm"], CONTROL_OHM * hand, rel_tol=CONTROL_TOLERANCE):
            raise KitError(f"point {number} control resistor {point['control_ohm']:.10g} ohm, "
                           f"hand value {CONTROL_OHM * hand:.10g} ohm at {temperature:g} C")
        control_ratio = point["control_ohm"] / reference["control_ohm"]
        hand_ratio = hand / hand_reference
        if not math.isclose(control_ratio, hand_ratio, rel_tol=CONTROL_TOLERANCE):
            raise KitError(f"point {number} control ratio {control_ratio:.9f}, hand value {hand_ratio:.9f}")

        # Take the kit resistor's ratio
        if point["kit_ohm"] <= 0:
            raise KitError(f"point {number} kit resistance {point['kit_ohm']:g} ohm is not positive")
        ratios.append({"temperature": temperature, "kit_ohm": point["kit_ohm"],
                       "kit_ratio": point["kit_ohm"] / reference["kit_ohm"],
                       "control_ratio": control_ratio, "hand_ratio": hand_ratio})

    # Hold the kit's ratios at 125 C and -40 C in their bands
    for (low, high), ratio in ((HOT_BOUNDS, ratios[1]), (COLD_BOUNDS, ratios[2])):
        if not low <= ratio["kit_ratio"] <= high:
            raise KitError(f"kit ratio R({ratio['temperature']:g} C) / R(27 C) = {ratio['kit_ratio']:.6f}, "
                           f"outside {low} to {high}")
    return ratios


def printed_points():
    """Points of the stored print, as the parser reads them."""
    return parse_points(PRINTED.read_text())


def test_res_xhigh_po_over_temperature(tmp_path):
    # Run the deck
    print(f"\nrunning {DECK.name} at " + ", ".join(f"{t:g} C" for t, _ in POINTS))
    output = run_deck(tmp_path)

    # Read and judge the points
    points = parse_points(output)
    for point in points:
        print(f"point {point['point']:g}: {point['temperature_c']:g} C, {point['drive_v']:+g} V, "
              f"kit {point['kit_ohm']:.2f} ohm, control {point['control_ohm']:.2f} ohm")
    ratios = judge_points(points)
    for ratio in ratios[1:]:
        print(f"R({ratio['temperature']:g} C) / R(27 C): kit {ratio['kit_ratio']:.6f}, "
              f"control {ratio['control_ratio']:.9f}, hand {ratio['hand_ratio']:.9f}")


def test_stored_print_passes():
    # Judge the stored print of today's kit
    ratios = judge_points(printed_points())
    print(f"stored print: kit ratios {ratios[1]['kit_ratio']:.6f} and {ratios[2]['kit_ratio']:.6f}")


def test_missing_point_fails():
    # Drop point 2 and its values
    lines = PRINTED.read_text().splitlines()
    start = lines.index("point = 2.000000000000e+00")
    text = "\n".join(lines[:start] + lines[start + len(FIELDS):])
    with pytest.raises(KitError, match="point 3 follows point 1"):
        parse_points(text)

    # Drop the last point
    text = "\n".join(lines[:-len(FIELDS)])
    with pytest.raises(KitError, match="expected 3 points, got 2"):
        parse_points(text)
    print("missing point: failed as expected")


def test_missing_value_fails():
    # Drop the kit resistance of point 3
    text = PRINTED.read_text().replace("kit_ohm = 1.572503803976e+04\n", "")
    with pytest.raises(KitError, match="point 3 lacks kit_ohm"):
        parse_points(text)
    print("missing value: failed as expected")


@pytest.mark.parametrize("garbled", ["kit_ohm = 1.5698O1109897e+04", "kit_ohm 1.569801109897e+04",
                                     "kit_ohm = nan", "kit_ohm ="])
def test_garbled_line_fails(garbled):
    # Replace the kit resistance of point 2
    text = PRINTED.read_text().replace("kit_ohm = 1.569801109897e+04", garbled)
    with pytest.raises(KitError):
        parse_points(text)
    print(f"garbled line {garbled!r}: failed as expected")


@pytest.mark.parametrize("index, bound", [(1, 0), (1, 1), (2, 0), (2, 1)],
                         ids=["hot_low", "hot_high", "cold_low", "cold_high"])
def test_kit_ratio_just_past_each_bound_fails(index, bound):
    # Take the stored points and the bound
    points = printed_points()
    reference = points[0]["kit_ohm"]
    limit = (HOT_BOUNDS, COLD_BOUNDS)[index - 1][bound]

    # Set the ratio just inside the bound, which passes
    step = 1e-6 if bound == 0 else -1e-6
    points[index]["kit_ohm"] = reference * (limit + step)
    judge_points(points)

    # Set the ratio just past the bound, which fails
    points[index]["kit_ohm"] = reference * (limit - step)
    with pytest.raises(KitError, match="outside"):
        judge_points(points)
    print(f"kit ratio {limit - step:.6f} past {limit}: failed as expected")


def test_drive_left_unchanged_fails():
    # Leave point 2 at point 1's drive, as alterparam without reset does
    points = printed_points()
    points[1]["drive_v"] = 1.0
    with pytest.raises(KitError, match="alterparam did not take"):
        judge_points(points)
    print("unchanged drive: failed as expected")


def test_temperature_not_taken_fails():
    # Leave point 2 at 27 C in the control resistor, as reset before option temp does
    points = printed_points()
    points[1]["control_ohm"] = points[0]["control_ohm"]
    with pytest.raises(KitError, match="control resistor"):
        judge_points(points)

    # Shift the control resistor by less than a tnom of 27 C would
    points = printed_points()
    points[1]["control_ohm"] *= 1 + 4e-6
    with pytest.raises(KitError, match="control resistor"):
        judge_points(points)
    print("temperature not taken: failed as expected")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    # Empty the search path
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_deck(tmp_path)
    print("missing ngspice: failed as expected")


def test_timeout_fails(tmp_path):
    # Give the run far less time than its reset and op points need
    with pytest.raises(pytest.fail.Exception, match="ngspice ran past"):
        run_deck(tmp_path, timeout=0.05)
    print("timeout: failed as expected")


def test_missing_kit_fails(tmp_path, monkeypatch):
    # Point PDK_ROOT at an empty folder
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="kit library"):
        run_deck(tmp_path)
    print("missing kit: failed as expected")
