"""Kit behaviour of res_xhigh_po and of a 1:8 PNP pair over temperature."""

import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "kit"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
TIMEOUT_SECONDS = 120

# res_xhigh_po deck and its stored print
RESISTOR_DECK = CASES / "res_xhigh_po_temperature.sp"
RESISTOR_PRINTED = CASES / "printed_points.txt"

# Points of the resistor deck in print order, as (temperature in C, drive in V)
RESISTOR_POINTS = [(27.0, 1.0), (125.0, -1.0), (-40.0, 1.0)]
RESISTOR_FIELDS = ("point", "temperature_c", "drive_v", "kit_ohm", "control_ohm")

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

# 1:8 PNP pair deck, its stored print and the specification that holds its ratio
PNP_DECK = CASES / "pnp_pair_ratio.sp"
PNP_PRINTED = CASES / "pnp_pair_ratio_printed_points.txt"
LIMITS = ROOT / "signoff" / "bias.limits.toml"
LIMIT_ROW = "dvbe_ratio"

# Points of the PNP deck in print order, as temperatures in C
PNP_TEMPERATURES = [27.0, 125.0, -40.0]
PNP_IDS = ["27_c", "125_c", "minus_40_c"]
PNP_FIELDS = ("point", "temperature_c", "one_a", "eight_a", "veb_one_v", "veb_eight_v",
              "small_one_a", "small_eight_a", "small_veb_one_v", "small_veb_eight_v")
CURRENT_FIELDS = ("one_a", "eight_a", "small_one_a", "small_eight_a")

# Emitter current of each branch, and k/q in V/K
EMITTER_CURRENT = 10e-6
BOLTZMANN_OVER_CHARGE = 8.617333e-5
KELVIN = 273.15

# Printed currents are exact to 12 digits, and the netlist value is a tenth of the asked one
CURRENT_TOLERANCE = 1e-9

# Hold the 3.40 um pair's ratio within 0.002 of today's 2.121618, 2.130446 and 2.117225,
# so that a change of the kit or of ngspice fails. ln 8 is 2.079.
PNP_BOUNDS = {27.0: (2.1196, 2.1236), 125.0: (2.1284, 2.1324), -40.0: (2.1152, 2.1192)}

# Hold the 0.68 um pair's ratio within 0.002 of today's 2.476280, 2.557127 and 2.436975,
# all above the specification's band
SMALL_BOUNDS = {27.0: (2.4743, 2.4783), 125.0: (2.5551, 2.5591), -40.0: (2.4350, 2.4390)}

# Decks that the run-level cases try
DECKS = [RESISTOR_DECK, PNP_DECK]
DECK_IDS = ["resistor", "pnp"]


class KitError(Exception):
    """The deck ran but its points are missing, garbled or out of bounds."""


def build_deck(workdir, source):
    """Write the deck with the kit's library path in place."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = os.path.join(root, LIBRARY)
    if not os.path.isfile(library):
        pytest.fail(f"kit library {library} is missing")

    # Fill in the library
    text = source.read_text()
    assert "{library}" in text, f"{source.name} has no {{library}} to replace"
    deck = workdir / source.name
    deck.write_text(text.replace("{library}", library))
    return deck


def run_deck(workdir, source, timeout=TIMEOUT_SECONDS):
    """Run the deck once in batch mode; return its output."""
    # Fail rather than raise KitError, so a missing tool or a hung run is never an expected failure
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # Pin ngspice to one thread and the kit's compatibility mode, as signoff does
    (workdir / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(workdir), SPICE_USERINIT_DIR=str(workdir))

    # Run the deck
    deck = build_deck(workdir, source)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {timeout} s on {deck.name}")
    output = result.stdout + result.stderr
    (workdir / f"{deck.stem}.log").write_text(output)

    # Reject a failed run
    if result.returncode != 0:
        raise KitError(f"ngspice exit {result.returncode}\n{output}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise KitError("ngspice error\n" + "\n".join(errors))
    return output


def parse_points(output, fields, count):
    """Return one dictionary of fields for each of count printed points, in print order."""
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
    points = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in fields:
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
    if len(points) != count:
        raise KitError(f"expected {count} points, got {len(points)}")
    for point in points:
        missing = [name for name in fields if name not in point]
        if missing:
            raise KitError(f"point {point['point']:g} lacks {', '.join(missing)}")
    return points


def check_band(value, bounds, label):
    """Raise KitError unless the value lies inside its bounds."""
    low, high = bounds
    if not low <= value <= high:
        raise KitError(f"{label} {value:.6f} outside {low} to {high}")


def card_factor(temperature):
    """Hand value of the card's body resistance over its value at tnom."""
    difference = temperature - TNOM
    return 1 + TC1 * difference + TC2 * difference * difference


def judge_resistor_points(points):
    """Check each point against what was asked; return the ratios to the first point."""
    reference = points[0]
    hand_reference = card_factor(RESISTOR_POINTS[0][0])
    ratios = []
    for point, (temperature, drive) in zip(points, RESISTOR_POINTS):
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
    for bounds, ratio in ((HOT_BOUNDS, ratios[1]), (COLD_BOUNDS, ratios[2])):
        check_band(ratio["kit_ratio"], bounds, f"kit ratio R({ratio['temperature']:g} C) / R(27 C) =")
    return ratios


def resistor_print():
    """Points of the resistor's stored print, as the parser reads them."""
    return parse_points(RESISTOR_PRINTED.read_text(), RESISTOR_FIELDS, len(RESISTOR_POINTS))


def test_res_xhigh_po_over_temperature(tmp_path):
    # Run the deck
    print(f"\nrunning {RESISTOR_DECK.name} at " + ", ".join(f"{t:g} C" for t, _ in RESISTOR_POINTS))
    output = run_deck(tmp_path, RESISTOR_DECK)

    # Read and judge the points
    points = parse_points(output, RESISTOR_FIELDS, len(RESISTOR_POINTS))
    for point in points:
        print(f"point {point['point']:g}: {point['temperature_c']:g} C, {point['drive_v']:+g} V, "
              f"kit {point['kit_ohm']:.2f} ohm, control {point['control_ohm']:.2f} ohm")
    ratios = judge_resistor_points(points)
    for ratio in ratios[1:]:
        print(f"R({ratio['temperature']:g} C) / R(27 C): kit {ratio['kit_ratio']:.6f}, "
              f"control {ratio['control_ratio']:.9f}, hand {ratio['hand_ratio']:.9f}")


def test_resistor_stored_print_passes():
    # Judge the stored print of today's kit
    ratios = judge_resistor_points(resistor_print())
    print(f"stored print: kit ratios {ratios[1]['kit_ratio']:.6f} and {ratios[2]['kit_ratio']:.6f}")


def test_resistor_missing_point_fails():
    # Drop point 2 and its values
    lines = RESISTOR_PRINTED.read_text().splitlines()
    start = lines.index("point = 2.000000000000e+00")
    text = "\n".join(lines[:start] + lines[start + len(RESISTOR_FIELDS):])
    with pytest.raises(KitError, match="point 3 follows point 1"):
        parse_points(text, RESISTOR_FIELDS, len(RESISTOR_POINTS))

    # Drop the last point
    text = "\n".join(lines[:-len(RESISTOR_FIELDS)])
    with pytest.raises(KitError, match="expected 3 points, got 2"):
        parse_points(text, RESISTOR_FIELDS, len(RESISTOR_POINTS))
    print("missing point: failed as expected")


def test_resistor_missing_value_fails():
    # Drop the kit resistance of point 3
    text = RESISTOR_PRINTED.read_text().replace("kit_ohm = 1.572503803976e+04\n", "")
    with pytest.raises(KitError, match="point 3 lacks kit_ohm"):
        parse_points(text, RESISTOR_FIELDS, len(RESISTOR_POINTS))
    print("missing value: failed as expected")


@pytest.mark.parametrize("garbled", ["kit_ohm = 1.5698O1109897e+04", "kit_ohm 1.569801109897e+04",
                                     "kit_ohm = nan", "kit_ohm ="])
def test_resistor_garbled_line_fails(garbled):
    # Replace the kit resistance of point 2
    text = RESISTOR_PRINTED.read_text().replace("kit_ohm = 1.569801109897e+04", garbled)
    with pytest.raises(KitError):
        parse_points(text, RESISTOR_FIELDS, len(RESISTOR_POINTS))
    print(f"garbled line {garbled!r}: failed as expected")


@pytest.mark.parametrize("index, bound", [(1, 0), (1, 1), (2, 0), (2, 1)],
                         ids=["hot_low", "hot_high", "cold_low", "cold_high"])
def test_kit_ratio_just_past_each_bound_fails(index, bound):
    # Take the stored points and the bound
    points = resistor_print()
    reference = points[0]["kit_ohm"]
    limit = (HOT_BOUNDS, COLD_BOUNDS)[index - 1][bound]

    # Set the ratio just inside the bound, which passes
    step = 1e-6 if bound == 0 else -1e-6
    points[index]["kit_ohm"] = reference * (limit + step)
    judge_resistor_points(points)

    # Set the ratio just past the bound, which fails
    points[index]["kit_ohm"] = reference * (limit - step)
    with pytest.raises(KitError, match="outside"):
        judge_resistor_points(points)
    print(f"kit ratio {limit - step:.6f} past {limit}: failed as expected")


def test_resistor_drive_left_unchanged_fails():
    # Leave point 2 at point 1's drive, as alterparam without reset does
    points = resistor_print()
    points[1]["drive_v"] = 1.0
    with pytest.raises(KitError, match="alterparam did not take"):
        judge_resistor_points(points)
    print("unchanged drive: failed as expected")


def test_resistor_temperature_not_taken_fails():
    # Leave point 2 at 27 C in the control resistor, as reset before option temp does
    points = resistor_print()
    points[1]["control_ohm"] = points[0]["control_ohm"]
    with pytest.raises(KitError, match="control resistor"):
        judge_resistor_points(points)

    # Shift the control resistor by less than a tnom of 27 C would
    points = resistor_print()
    points[1]["control_ohm"] *= 1 + 4e-6
    with pytest.raises(KitError, match="control resistor"):
        judge_resistor_points(points)
    print("temperature not taken: failed as expected")


def specification_band(limits=LIMITS):
    """Bounds of the dvbe_ratio row of the bias specification."""
    # Fail rather than raise KitError, so a missing limit is never an expected failure
    try:
        specification = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        pytest.fail(f"can't read {limits.name}: {error}")
    rows = [row for row in specification.get("spec", []) if row.get("name") == LIMIT_ROW]
    if len(rows) != 1 or not {"min", "max"} <= rows[0].keys():
        pytest.fail(f"{limits.name} has no single row {LIMIT_ROW} with a min and a max")
    return rows[0]["min"], rows[0]["max"]


def check_above_band(value, label):
    """Raise KitError unless the value lies above the specification's band."""
    high = specification_band()[1]
    if not value > high:
        raise KitError(f"{label} {value:.6f} is not above {high}")


def pnp_ratios(points):
    """Check each point against what was asked; return both pairs' delta-VBE over kT/q."""
    ratios = []
    for point, temperature in zip(points, PNP_TEMPERATURES):
        number = int(point["point"])

        # Check the temperature that the point ran at
        if abs(point["temperature_c"] - temperature) > 1e-9:
            raise KitError(f"point {number} ran at {point['temperature_c']:g} C, asked {temperature:g} C")

        # Check each branch's emitter current
        for name in CURRENT_FIELDS:
            if not math.isclose(point[name], EMITTER_CURRENT, rel_tol=CURRENT_TOLERANCE):
                raise KitError(f"point {number} {name} is {point[name]:g} A, asked {EMITTER_CURRENT:g} A, "
                               "so its alterparam did not take")

        # Divide each pair's delta-VBE by kT/q at the printed temperature
        thermal = BOLTZMANN_OVER_CHARGE * (point["temperature_c"] + KELVIN)
        ratio = {"temperature": temperature, "thermal_v": thermal}
        for pair, one, eight in (("ratio", "veb_one_v", "veb_eight_v"),
                                 ("small_ratio", "small_veb_one_v", "small_veb_eight_v")):
            if not 0 < point[eight] < point[one]:
                raise KitError(f"point {number} {eight} {point[eight]:g} V is not between 0 and "
                               f"{one} {point[one]:g} V")
            ratio[pair] = (point[one] - point[eight]) / thermal
        ratios.append(ratio)
    return ratios


def pnp_print():
    """Points of the PNP pair's stored print, as the parser reads them."""
    return parse_points(PNP_PRINTED.read_text(), PNP_FIELDS, len(PNP_TEMPERATURES))


@pytest.fixture(scope="module")
def pnp_run(tmp_path_factory):
    """Run the PNP deck once for all its cases; return its points and ratios."""
    # Run the deck
    workdir = tmp_path_factory.mktemp("pnp_pair_ratio")
    print(f"\nrunning {PNP_DECK.name} at " + ", ".join(f"{t:g} C" for t in PNP_TEMPERATURES))
    output = run_deck(workdir, PNP_DECK)

    # Read and check the points
    points = parse_points(output, PNP_FIELDS, len(PNP_TEMPERATURES))
    return points, pnp_ratios(points)


@pytest.mark.parametrize("index", range(len(PNP_TEMPERATURES)), ids=PNP_IDS)
def test_pnp_3p40_ratio_at_10_ua(pnp_run, index):
    # Take the point
    points, ratios = pnp_run
    point, ratio = points[index], ratios[index]
    temperature = ratio["temperature"]
    print(f"{temperature:g} C: VEB {point['veb_one_v']:.6f} V single, {point['veb_eight_v']:.6f} V eight, "
          f"delta-VBE {(point['veb_one_v'] - point['veb_eight_v']) * 1e3:.4f} mV, ratio {ratio['ratio']:.6f}")

    # Hold the ratio in the specification's band and in today's band
    check_band(ratio["ratio"], specification_band(), f"3.40 um ratio at {temperature:g} C")
    check_band(ratio["ratio"], PNP_BOUNDS[temperature], f"3.40 um ratio at {temperature:g} C")


@pytest.mark.parametrize("index", range(len(PNP_TEMPERATURES)), ids=PNP_IDS)
def test_pnp_0p68_ratio_above_band(pnp_run, index):
    # Take the point
    points, ratios = pnp_run
    point, ratio = points[index], ratios[index]
    temperature = ratio["temperature"]
    print(f"{temperature:g} C: VEB {point['small_veb_one_v']:.6f} V single, "
          f"{point['small_veb_eight_v']:.6f} V eight, ratio {ratio['small_ratio']:.6f}")

    # Require the ratio above the specification's band and in today's band
    check_above_band(ratio["small_ratio"], f"0.68 um ratio at {temperature:g} C")
    check_band(ratio["small_ratio"], SMALL_BOUNDS[temperature], f"0.68 um ratio at {temperature:g} C")


def test_pnp_stored_print_passes():
    # Judge the stored print of today's kit
    band = specification_band()
    for ratio in pnp_ratios(pnp_print()):
        temperature = ratio["temperature"]
        check_band(ratio["ratio"], band, f"3.40 um ratio at {temperature:g} C")
        check_band(ratio["ratio"], PNP_BOUNDS[temperature], f"3.40 um ratio at {temperature:g} C")
        check_band(ratio["small_ratio"], SMALL_BOUNDS[temperature], f"0.68 um ratio at {temperature:g} C")
        print(f"stored print at {temperature:g} C: ratios {ratio['ratio']:.6f} and {ratio['small_ratio']:.6f}")


def test_pnp_missing_point_fails():
    # Drop point 2 and its values
    lines = PNP_PRINTED.read_text().splitlines()
    start = lines.index("point = 2.000000000000e+00")
    text = "\n".join(lines[:start] + lines[start + len(PNP_FIELDS):])
    with pytest.raises(KitError, match="point 3 follows point 1"):
        parse_points(text, PNP_FIELDS, len(PNP_TEMPERATURES))

    # Drop the last point
    text = "\n".join(lines[:-len(PNP_FIELDS)])
    with pytest.raises(KitError, match="expected 3 points, got 2"):
        parse_points(text, PNP_FIELDS, len(PNP_TEMPERATURES))
    print("missing point: failed as expected")


def test_pnp_missing_value_fails():
    # Drop the eight units' VEB of point 3
    text = PNP_PRINTED.read_text().replace("veb_eight_v = 8.086570415300e-01\n", "")
    with pytest.raises(KitError, match="point 3 lacks veb_eight_v"):
        parse_points(text, PNP_FIELDS, len(PNP_TEMPERATURES))
    print("missing value: failed as expected")


@pytest.mark.parametrize("garbled", ["veb_eight_v = 4.92380230465l0e-01", "veb_eight_v 4.923802304651e-01",
                                     "veb_eight_v = nan", "veb_eight_v =", "veb_eight_v = 4.92 V"])
def test_pnp_garbled_line_fails(garbled):
    # Replace the eight units' VEB of point 2
    text = PNP_PRINTED.read_text()
    assert "veb_eight_v = 4.923802304651e-01" in text
    text = text.replace("veb_eight_v = 4.923802304651e-01", garbled)
    with pytest.raises(KitError):
        parse_points(text, PNP_FIELDS, len(PNP_TEMPERATURES))
    print(f"garbled line {garbled!r}: failed as expected")


@pytest.mark.parametrize("band", ["specification", "today"])
@pytest.mark.parametrize("bound", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("index", range(len(PNP_TEMPERATURES)), ids=PNP_IDS)
def test_pnp_ratio_just_past_each_bound_fails(index, bound, band):
    # Take the stored points and the bound
    points = pnp_print()
    point = points[index]
    temperature = PNP_TEMPERATURES[index]
    bounds = specification_band() if band == "specification" else PNP_BOUNDS[temperature]
    limit = bounds[bound]
    thermal = BOLTZMANN_OVER_CHARGE * (point["temperature_c"] + KELVIN)

    # Set the ratio just inside the bound, which passes
    step = 1e-6 if bound == 0 else -1e-6
    point["veb_eight_v"] = point["veb_one_v"] - (limit + step) * thermal
    check_band(pnp_ratios(points)[index]["ratio"], bounds, "ratio")

    # Set the ratio just past the bound, which fails
    point["veb_eight_v"] = point["veb_one_v"] - (limit - step) * thermal
    with pytest.raises(KitError, match="outside"):
        check_band(pnp_ratios(points)[index]["ratio"], bounds, "ratio")
    print(f"ratio {limit - step:.6f} past {limit} at {temperature:g} C: failed as expected")


def test_pnp_0p68_ratio_at_top_of_band_fails():
    # Take the stored points
    points = pnp_print()
    point = points[0]
    high = specification_band()[1]
    thermal = BOLTZMANN_OVER_CHARGE * (point["temperature_c"] + KELVIN)

    # Set the 0.68 um pair's ratio at 27 C just above the band, which passes
    point["small_veb_eight_v"] = point["small_veb_one_v"] - (high + 1e-6) * thermal
    check_above_band(pnp_ratios(points)[0]["small_ratio"], "0.68 um ratio")

    # Set it on the band's top, which fails
    point["small_veb_eight_v"] = point["small_veb_one_v"] - high * thermal
    with pytest.raises(KitError, match="is not above"):
        check_above_band(pnp_ratios(points)[0]["small_ratio"], "0.68 um ratio")
    print(f"0.68 um ratio {high} on the band's top: failed as expected")


def test_pnp_current_left_unchanged_fails():
    # Leave point 2's eight units at the netlist current, as alterparam without reset does
    points = pnp_print()
    points[1]["eight_a"] = 1e-6
    with pytest.raises(KitError, match="alterparam did not take"):
        pnp_ratios(points)
    print("unchanged current: failed as expected")


def test_pnp_temperature_not_taken_fails():
    # Leave point 2 at 27 C, as reset after option temp does
    points = pnp_print()
    points[1]["temperature_c"] = 27.0
    with pytest.raises(KitError, match="ran at 27 C, asked 125 C"):
        pnp_ratios(points)
    print("temperature not taken: failed as expected")


def test_pnp_swapped_emitters_fail():
    # Swap the single unit's VEB and the eight units' VEB of point 1
    points = pnp_print()
    points[0]["veb_one_v"], points[0]["veb_eight_v"] = points[0]["veb_eight_v"], points[0]["veb_one_v"]
    with pytest.raises(KitError, match="is not between 0 and"):
        pnp_ratios(points)
    print("swapped emitters: failed as expected")


def test_missing_limit_fails(tmp_path):
    # Read a specification without the row
    limits = tmp_path / "bias.limits.toml"
    limits.write_text('[[spec]]\nname = "line_regulation"\nmax = 3\n')
    with pytest.raises(pytest.fail.Exception, match="no single row dvbe_ratio"):
        specification_band(limits)

    # Read a specification that isn't there
    with pytest.raises(pytest.fail.Exception, match="can't read"):
        specification_band(tmp_path / "absent.toml")
    print("missing limit: failed as expected")


@pytest.mark.parametrize("source", DECKS, ids=DECK_IDS)
def test_missing_ngspice_fails(tmp_path, monkeypatch, source):
    # Empty the search path
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_deck(tmp_path, source)
    print("missing ngspice: failed as expected")


@pytest.mark.parametrize("source", DECKS, ids=DECK_IDS)
def test_timeout_fails(tmp_path, source):
    # Give the run far less time than its reset and op points need
    with pytest.raises(pytest.fail.Exception, match="ngspice ran past"):
        run_deck(tmp_path, source, timeout=0.05)
    print("timeout: failed as expected")


@pytest.mark.parametrize("source", DECKS, ids=DECK_IDS)
def test_missing_kit_fails(tmp_path, monkeypatch, source):
    # Point PDK_ROOT at an empty folder
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="kit library"):
        run_deck(tmp_path, source)
    print("missing kit: failed as expected")
