"""DC figures of the bias from synthetic and real operating points.

Most tests write dc_point.txt and the three sweep files with numpy in
ngspice's wrdata format, with voltages and currents whose figures are known
by hand, and compare the figures of clarm.measure dc with them. The last
tests run the stand-in deck tests/cases/benches/bias_dc_stand_in.sp in
ngspice, a 1:8 diode pair and two linear outputs, and compare its files and
figures with their closed form.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from clarm.measure.bias import dc
from clarm.measure.waveform import MeasureError
from conftest import ROOT
from test_bias_measure import SPICEINIT, TIMEOUT_SECONDS, printed, write_table

STAND_IN = ROOT / "tests" / "cases" / "benches" / "bias_dc_stand_in.sp"
LIMITS = ROOT / "signoff" / "bias.limits.toml"

# Supplies of the sweep, as the file names write them
SWEEP = ("1.62", "1.80", "1.98")

# Default operating point: 300 K, where kT/q = 25.851999786 mV, and twice that as delta-VBE
TEMPERATURE = 26.85
EMITTER_1 = 0.7
EMITTER_8 = 0.7 - 0.051703999572
SUPPLY_CURRENT = 123.456e-6

# Currents of an output at 1.62 V, 1.80 V and 1.98 V, in A, 2 % apart end to end
CURRENTS = (9.9e-6, 10e-6, 10.1e-6)

# Agreement with a hand value
TOLERANCE = 1e-9

# Corner of the real deck, the supply and temperature of ss_hot_low
DECK_SUPPLY = 1.62
DECK_TEMPERATURE = 125

# k/q of ngspice-45's junctions in V/K, from k = 1.38064852e-23 J/K and q = 1.6021766208e-19 C
NGSPICE_BOLTZMANN_OVER_CHARGE = 1.38064852e-23 / 1.6021766208e-19

# k/q of the script in V/K, and ngspice's shunt conductance across each junction in S
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
GMIN = 1e-12

# Agreement of the real deck with its closed form, relative, near the 11 digits that wrdata writes
FORM = 1e-9

# Agreement of a line regulation in %, since the change over the sweep cancels about two of those digits
REGULATION_FORM = 1e-8


def line(low, nominal, high):
    """Currents of one output by sweep supply."""
    return dict(zip(SWEEP, (low, nominal, high)))


def write_dc(folder, outputs=None, point=None, sweep=None):
    """Write dc_point.txt and the sweep files.

    outputs maps each output's name to its currents by sweep supply. The
    corner's point takes the 1.80 V currents. point and sweep override
    columns by vector name, sweep by supply.
    """
    outputs = {"ref": line(*CURRENTS)} if outputs is None else outputs
    vectors = [f"i(vib_{name})" for name in outputs]

    # Write the corner's point at 1.8 V
    columns = {"vdd": 1.8, "v(xdut.ea)": EMITTER_1, "v(xdut.e8)": EMITTER_8, "v(temperature)": TEMPERATURE,
               "i(vdd)": -SUPPLY_CURRENT, **{vector: currents["1.80"] for vector, currents in
                                              zip(vectors, outputs.values())}}
    columns.update(point or {})
    write_table(folder / "dc_point.txt", list(columns), [list(columns.values())])

    # Write each sweep supply
    for text in SWEEP:
        columns = {"vdd": float(text), "i(vdd)": -SUPPLY_CURRENT,
                   **{vector: currents[text] for vector, currents in zip(vectors, outputs.values())}}
        columns.update((sweep or {}).get(text, {}))
        write_table(folder / f"dc_{text}.txt", list(columns), [list(columns.values())])


def measure(folder):
    """Run the dc script; print and return its figures."""
    figures, notes = dc(folder)
    for note in notes:
        print(f"  {note}")
    for name, value in figures.items():
        print(f"  {name} = {value:.9f}")
    return figures


def regulation_limit():
    """Maximum of the line_regulation row of the bias specification, in %."""
    try:
        specification = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        pytest.fail(f"can't read {LIMITS.name}: {error}")
    rows = [row for row in specification.get("spec", []) if row.get("name") == "line_regulation"]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("figure") != "dc.line_reg_pct":
        pytest.fail(f"{LIMITS.name} has no single row line_regulation on dc.line_reg_pct with a max")
    return rows[0]["max"]


# Figures

def test_hand_figures(tmp_path):
    write_dc(tmp_path)
    print("operating point at 300 K with delta-VBE twice kT/q, 123.456 uA and 9.9, 10, 10.1 uA:")
    figures = measure(tmp_path)

    # Expect 51.703999572 mV over 25.851999786 mV, the supply current, and 0.2 uA over 10 uA
    assert figures["dvbe_ratio"] == pytest.approx(2.0, abs=TOLERANCE)
    assert figures["idd_ua"] == pytest.approx(123.456, abs=TOLERANCE)
    assert figures["line_reg_pct"] == pytest.approx(2.0, abs=TOLERANCE)
    assert list(figures) == ["dvbe_ratio", "idd_ua", "line_reg_pct", "line_reg_ref_pct"]


@pytest.mark.parametrize("temperature, thermal_mv", [(-40.0, 20.0913125004), (125.0, 34.3099123827)],
                         ids=["minus_40", "125"])
def test_ratio_follows_the_temperature(temperature, thermal_mv, tmp_path):
    # Hold delta-VBE at ln 8 times kT/q, with kT/q = 8.617333262e-5 V/K times (T + 273.15) by hand
    delta = math.log(8) * thermal_mv * 1e-3
    write_dc(tmp_path, point={"v(temperature)": temperature, "v(xdut.e8)": EMITTER_1 - delta})
    print(f"delta-VBE of ln 8 times {thermal_mv} mV at {temperature} C:")
    figures = measure(tmp_path)
    assert figures["dvbe_ratio"] == pytest.approx(math.log(8), abs=1e-9)


def test_sunk_output_reads_a_positive_regulation(tmp_path):
    write_dc(tmp_path, {"casc": line(*(-current for current in CURRENTS))})
    print("sunk output of -9.9, -10, -10.1 uA:")
    assert measure(tmp_path)["line_reg_casc_pct"] == pytest.approx(2.0, abs=TOLERANCE)


@pytest.mark.parametrize("share", [0.01505, 0.01495], ids=["past_3", "inside_3"])
def test_one_output_against_the_limit(share, tmp_path):
    limit = regulation_limit()
    write_dc(tmp_path, {"ref": line(10e-6 * (1 - share), 10e-6, 10e-6 * (1 + share))})
    print(f"output {share * 100:.3f} % either side of 10 uA, against the row's {limit} %:")
    figures = measure(tmp_path)

    # Expect twice the share, and the limit between the two cases
    assert figures["line_reg_pct"] == pytest.approx(200 * share, abs=TOLERANCE)
    assert (figures["line_reg_pct"] > limit) == (share > 0.015)


@pytest.mark.parametrize("worse_first", [True, False], ids=["worse_first", "worse_second"])
def test_worst_of_two_outputs_against_the_limit(worse_first, tmp_path):
    limit = regulation_limit()
    outputs = {"ref": line(9.8505e-6, 10e-6, 10.1495e-6), "casc": line(-4.92475e-6, -5e-6, -5.07525e-6)}
    if worse_first:
        outputs = {"casc": outputs["casc"], "ref": outputs["ref"]}
    write_dc(tmp_path, outputs)
    print(f"outputs {' '.join(outputs)}, ref at 2.99 % and casc at 3.01 %, against the row's {limit} %:")
    figures = measure(tmp_path)

    # Expect each output's share, and the worse one past the limit
    assert figures["line_reg_ref_pct"] == pytest.approx(2.99, abs=TOLERANCE)
    assert figures["line_reg_casc_pct"] == pytest.approx(3.01, abs=TOLERANCE)
    assert figures["line_reg_pct"] == figures["line_reg_casc_pct"]
    assert figures["line_reg_ref_pct"] <= limit < figures["line_reg_pct"]
    assert list(figures) == ["dvbe_ratio", "idd_ua", "line_reg_pct", *(f"line_reg_{name}_pct" for name in outputs)]


def test_sweep_supply_within_1_mv_passes(tmp_path):
    write_dc(tmp_path, sweep={"1.62": {"vdd": 1.6209}, "1.98": {"vdd": 1.9791}})
    print("sweep supplies 0.9 mV off their names:")
    assert measure(tmp_path)["line_reg_pct"] == pytest.approx(2.0, abs=TOLERANCE)


# Faults that void a run

def two_outputs(folder, point=None, sweep=None):
    """Write a run of the outputs ref and casc, casc sunk."""
    write_dc(folder, {"ref": line(*CURRENTS), "casc": line(*(-current for current in CURRENTS))}, point, sweep)


def garble(path, row, edit):
    """Replace the fields of one line by edit(fields)."""
    lines = path.read_text().splitlines()
    lines[row] = " ".join(edit(lines[row].split()))
    path.write_text("\n".join(lines) + "\n")


def spoiled(edit):
    """A spoiler that writes a good run and then edits it."""
    def spoil(folder):
        write_dc(folder)
        edit(folder)
    return spoil


def rename(vector):
    """Replace the header vector i(vib_ref) by another."""
    return lambda fields: [vector if field == "i(vib_ref)" else field for field in fields]


FAULTS = {
    "missing point file": (spoiled(lambda folder: (folder / "dc_point.txt").unlink()),
                           r"operating point file .*dc_point\.txt is missing"),
    "missing sweep file": (spoiled(lambda folder: (folder / "dc_1.98.txt").unlink()),
                           r"operating point file .*dc_1\.98\.txt is missing"),
    "empty point file": (spoiled(lambda folder: (folder / "dc_point.txt").write_text("")),
                         r"dc_point\.txt is empty"),
    "empty sweep file": (spoiled(lambda folder: (folder / "dc_1.62.txt").write_text("")),
                         r"dc_1\.62\.txt is empty"),
    "unparsed field": (spoiled(lambda folder: garble(folder / "dc_point.txt", 1,
                                                     lambda fields: [*fields[:2], "ngspice", *fields[3:]])),
                       r"dc_point\.txt line 2: unparsed line"),
    "missing field": (spoiled(lambda folder: garble(folder / "dc_1.80.txt", 1, lambda fields: fields[:2])),
                      r"dc_1\.80\.txt line 2: 2 columns, expected 3"),
    "non-finite value": (spoiled(lambda folder: garble(folder / "dc_1.98.txt", 1,
                                                       lambda fields: [*fields[:2], "nan"])),
                         r"dc_1\.98\.txt line 2: value not finite"),
    "header only": (spoiled(lambda folder: garble(folder / "dc_1.62.txt", 1, lambda fields: [])),
                    r"dc_1\.62\.txt: 0 data rows, an operating point has one"),
    "two rows": (spoiled(lambda folder: (folder / "dc_point.txt").write_text(
        (folder / "dc_point.txt").read_text() + (folder / "dc_point.txt").read_text().splitlines()[1] + "\n")),
                 r"dc_point\.txt: 2 data rows, an operating point has one"),
    "sweep without reset": (lambda folder: write_dc(folder, sweep={"1.98": {"vdd": 1.62}}),
                            r"dc_1\.98\.txt: supply 1\.6200 V, more than 1 mV from the 1\.98 V of its name"),
    "sweep supply 1.1 mV off": (lambda folder: write_dc(folder, sweep={"1.80": {"vdd": 1.8011}}),
                                r"dc_1\.80\.txt: supply 1\.8011 V, more than 1 mV from the 1\.80 V"),
    "point without the ammeters": (spoiled(lambda folder: write_table(
        folder / "dc_point.txt", ["vdd", "v(xdut.ea)", "v(xdut.e8)", "v(temperature)", "i(vdd)"],
        [[1.8, EMITTER_1, EMITTER_8, TEMPERATURE, -SUPPLY_CURRENT]])),
                                   r"dc_point\.txt: no i\(vib_NAME\) column, so no output to measure"),
    "sweep without the ammeters": (spoiled(lambda folder: write_table(folder / "dc_1.62.txt", ["vdd", "i(vdd)"],
                                                                      [[1.62, -SUPPLY_CURRENT]])),
                                   r"dc_1\.62\.txt: header 'vdd i\(vdd\)', expected 'vdd i\(vdd\) i\(vib_ref\)'"),
    "point without i(vdd)": (spoiled(lambda folder: write_table(
        folder / "dc_point.txt", ["vdd", "v(xdut.ea)", "v(xdut.e8)", "v(temperature)", "i(vib_ref)"],
        [[1.8, EMITTER_1, EMITTER_8, TEMPERATURE, 10e-6]])),
                             r"dc_point\.txt: header .*, expected 'vdd v\(xdut\.ea\) v\(xdut\.e8\) "
                             r"v\(temperature\) i\(vdd\)' and then one i\(vib_NAME\)"),
    "point without setscale": (spoiled(lambda folder: garble(folder / "dc_point.txt", 0,
                                                             lambda fields: ["temperature", *fields[1:]])),
                               r"dc_point\.txt: header 'temperature v\(xdut\.ea\)"),
    "supply current as an output": (spoiled(lambda folder: garble(folder / "dc_point.txt", 0, rename("i(vload)"))),
                                    r"column 'i\(vload\)' is not an output's ammeter current"),
    "sweep outputs differ": (spoiled(lambda folder: garble(folder / "dc_1.80.txt", 0, rename("i(vib_bias)"))),
                             r"dc_1\.80\.txt: header 'vdd i\(vdd\) i\(vib_bias\)', expected 'vdd i\(vdd\) "
                             r"i\(vib_ref\)', its leading columns and then the outputs of dc_point\.txt"),
    "sweep outputs in another order": (lambda folder: (two_outputs(folder), garble(
        folder / "dc_1.98.txt", 0, lambda fields: [fields[0], fields[1], fields[3], fields[2]])),
                                       r"dc_1\.98\.txt: header 'vdd i\(vdd\) i\(vib_casc\) i\(vib_ref\)', "
                                       r"expected 'vdd i\(vdd\) i\(vib_ref\) i\(vib_casc\)'"),
    "zero current at 1.62 V": (lambda folder: write_dc(folder, {"ref": line(0.0, 10e-6, 10.1e-6)}),
                               r"output IB_REF: current 0 uA at sweep point 1\.62 V against 10 uA at sweep "
                               r"point 1\.80 V, so the bias sits in its zero-current state there"),
    "leakage of the other sign at 1.62 V": (lambda folder: two_outputs(folder, sweep={"1.62": {"i(vib_casc)": 1e-12}}),
                                            r"output IB_CASC: current 1e-06 uA at sweep point 1\.62 V against "
                                            r"-10 uA at sweep point 1\.80 V"),
    "other sign at the corner's point": (lambda folder: write_dc(folder, point={"i(vib_ref)": -1e-12}),
                                         r"output IB_REF: current -1e-06 uA at the corner's point"),
    "zero current at 1.80 V": (lambda folder: write_dc(folder, {"ref": line(9.9e-6, 0.0, 10.1e-6)}),
                               r"output IB_REF: current exactly zero at sweep point 1\.80 V"),
    "temperature below -60 C": (lambda folder: write_dc(folder, point={"v(temperature)": -60.5}),
                                r"v\(temperature\) is -60\.5, outside -60 C to 200 C"),
    "temperature in K": (lambda folder: write_dc(folder, point={"v(temperature)": 300.15}),
                         r"v\(temperature\) is 300\.15, outside -60 C to 200 C"),
    "zero delta-VBE": (lambda folder: write_dc(folder, point={"v(xdut.e8)": EMITTER_1}),
                       r"delta-VBE v\(xdut\.ea\) - v\(xdut\.e8\) is 0 mV, not positive"),
    "swapped emitters": (lambda folder: write_dc(folder, point={"v(xdut.ea)": EMITTER_8, "v(xdut.e8)": EMITTER_1}),
                         r"delta-VBE v\(xdut\.ea\) - v\(xdut\.e8\) is -51\.704 mV, not positive"),
    "reversed supply": (lambda folder: write_dc(folder, point={"i(vdd)": SUPPLY_CURRENT}),
                        r"-i\(vdd\) is -123\.456 uA, not positive"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_fault_voids_the_run(fault, tmp_path):
    spoil, message = FAULTS[fault]
    spoil(tmp_path)
    with pytest.raises(MeasureError, match=message) as error:
        dc(tmp_path)
    print(f"dc with {fault}: {error.value}")


def test_temperature_at_the_ends_of_its_range_passes(tmp_path):
    for temperature in (-60.0, 200.0):
        write_dc(tmp_path, point={"v(temperature)": temperature})
        print(f"temperature {temperature} C:")
        assert measure(tmp_path)["dvbe_ratio"] > 0


# Command line

def run_measure(folder, environment=None):
    """Run python3 -m clarm.measure dc; return the completed process."""
    arguments = [sys.executable, "-m", "clarm.measure", "dc"] + ([] if environment else [str(folder)])
    return subprocess.run(arguments, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT), **(environment or {})),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)


def test_command_prints_every_output(tmp_path):
    two_outputs(tmp_path)
    result = run_measure(tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["dvbe_ratio", "idd_ua", "line_reg_pct", "line_reg_ref_pct", "line_reg_casc_pct"]
    assert figures["dvbe_ratio"] == pytest.approx(2.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(123.456, abs=1e-6)
    assert "dc: sweep point 1.62 V: supply 1.6200 V draws 123.456 uA, IB_REF 9.9 uA, IB_CASC -9.9 uA" \
        in result.stdout


def test_command_fails_on_a_stuck_output(tmp_path):
    two_outputs(tmp_path, sweep={"1.62": {"i(vib_casc)": 0.0}})
    result = run_measure(tmp_path)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "clarm.measure dc: error: output IB_CASC: current 0 uA at sweep point 1.62 V" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not printed(result.stdout)


# Real deck in ngspice

def stand_in_values():
    """The .param values of the stand-in deck that are numbers."""
    found = {}
    for text in STAND_IN.read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+) = ([-+0-9.e]+)", text.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    assert found, f"{STAND_IN.name} holds no .param line"
    return found


def junction(current, saturation, thermal):
    """Voltage of an ngspice junction with GMIN across it that takes current, by fixed point."""
    voltage = thermal * math.log(current / saturation + 1)
    for _ in range(20):
        voltage = thermal * math.log((current - GMIN * voltage) / saturation + 1)
    return voltage


def closed_form(values, supply):
    """Supply current and each output's ammeter current of the stand-in at a supply, in A."""
    load = values["load_ohm"]

    # Solve IB_REF's source and resistor into its load to ground
    ref = (values["source_ref"] + supply / values["source_ref_ohm"]) / (1 + load / values["source_ref_ohm"])

    # Solve IB_CASC's sink from its load to VLOAD, which the ammeter reads negative
    sink = values["sink_casc"] + values["sink_casc_siemens"] * supply + values["load_supply"] / values["sink_casc_ohm"]
    casc = sink / (1 + load / values["sink_casc_ohm"])

    # Add the emitters, the core resistor and IB_REF, all fed by VDD
    block = 2 * values["emitter"] + supply / values["core_ohm"] + ref
    return block, {"ref": ref, "casc": -casc}


def run_stand_in(folder, edit=None):
    """Run the stand-in deck at the corner and then the post script; return the exit status, figures and output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not STAND_IN.is_file():
        pytest.fail(f"stand-in {STAND_IN} is missing")

    # Lay out the run folder as signoff does
    (folder / ".spiceinit").write_text(SPICEINIT)
    head = [f"* dc on {STAND_IN.name}", f".temp {DECK_TEMPERATURE}", f".param vdd={DECK_SUPPLY}"]
    body = STAND_IN.read_text().splitlines()[1:]
    if edit:
        body = edit(body)
    (folder / "run.sp").write_text("\n".join(head + body) + "\n")

    # Run the deck in one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice exit {result.returncode}\n{log[-2000:]}"
    assert not re.search(r"^\s*(error|warning)\b", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    print(f"\nngspice ran {STAND_IN.name} at {DECK_SUPPLY} V and {DECK_TEMPERATURE} C")

    # Run the post script as signoff does
    post = run_measure(folder, environment={"SIGNOFF_DIR": str(folder)})
    print(post.stdout + post.stderr)
    return post.returncode, printed(post.stdout), post.stdout + post.stderr


def read_row(path):
    """Header and the one row of a file that ngspice wrote."""
    lines = path.read_text().splitlines()
    print(f"{path.name}: {lines}")
    assert len(lines) == 2, f"{path.name} holds {len(lines)} lines, expected a header and one row"
    return lines[0].split(), [float(field) for field in lines[1].split()]


def test_stand_in_deck_matches_the_closed_form(tmp_path):
    values = stand_in_values()
    status, figures, output = run_stand_in(tmp_path)
    assert status == 0, output

    # Compare the corner's point with the junctions and the network at 1.62 V
    kelvin = DECK_TEMPERATURE + 273.15
    thermal = NGSPICE_BOLTZMANN_OVER_CHARGE * kelvin
    emitter_1 = junction(values["emitter"], values["saturation"], thermal)
    emitter_8 = junction(values["emitter"], 8 * values["saturation"], thermal)
    block, currents = closed_form(values, DECK_SUPPLY)
    header, row = read_row(tmp_path / "dc_point.txt")
    assert header == ["vdd", "v(xdut.ea)", "v(xdut.e8)", "v(temperature)", "i(vdd)", "i(vib_ref)", "i(vib_casc)"]
    expected = [DECK_SUPPLY, emitter_1, emitter_8, DECK_TEMPERATURE, -block, currents["ref"], currents["casc"]]
    for name, measured, form in zip(header, row, expected):
        print(f"dc_point.txt {name}: closed form {form:.10e}, ngspice {measured:.10e}")
        assert measured == pytest.approx(form, rel=FORM), name

    # Compare each sweep point with the network at its supply
    sweep = {}
    for text in SWEEP:
        block, currents = closed_form(values, float(text))
        header, row = read_row(tmp_path / f"dc_{text}.txt")
        assert header == ["vdd", "i(vdd)", "i(vib_ref)", "i(vib_casc)"]
        assert row == pytest.approx([float(text), -block, currents["ref"], currents["casc"]], rel=FORM), text
        sweep[text] = currents

    # Compare the figures, the ratio taken with the script's k/q
    regulations = {name: abs(sweep["1.98"][name] - sweep["1.62"][name]) / abs(sweep["1.80"][name]) * 100
                   for name in ("ref", "casc")}
    forms = {"dvbe_ratio": (emitter_1 - emitter_8) / (BOLTZMANN_OVER_CHARGE * kelvin),
             "idd_ua": closed_form(values, DECK_SUPPLY)[0] * 1e6,
             "line_reg_pct": max(regulations.values()),
             **{f"line_reg_{name}_pct": regulation for name, regulation in regulations.items()}}
    # Hold the script's own figures to FORM, and the printed ones to their six decimals
    direct, _ = dc(tmp_path)
    assert list(figures) == list(direct) == list(forms)
    for name, form in forms.items():
        print(f"{name}: closed form {form:.9f}, script {direct[name]:.9f}, printed {figures[name]:.6f}")
        slack = REGULATION_FORM if name.startswith("line_reg") else 0.0
        assert direct[name] == pytest.approx(form, rel=FORM, abs=slack), name
        assert figures[name] == pytest.approx(form, abs=1e-6), name


def test_stand_in_deck_without_reset_fails(tmp_path):
    # Drop the reset after alterparam, which leaves every sweep point at the corner's 1.62 V
    def drop_reset(lines):
        edited = [text for text in lines if text.strip() != "reset"]
        assert len(edited) == len(lines) - 1
        return edited

    print("stand-in deck without its reset")
    status, figures, output = run_stand_in(tmp_path, edit=drop_reset)
    assert status == 1
    assert "dc_1.80.txt: supply 1.6200 V, more than 1 mV from the 1.80 V of its name" in output
    assert not figures
