"""Mixer bench decks and their post script on behavioural stand-ins.

Each test runs a real deck of benches/ in ngspice on a stand-in of
tests/cases/benches/ with the mixer's ports, in a run folder laid out as
signoff lays it: a .spiceinit with its settings, and a deck that sets the
temperature and vdd and includes the cell before the bench's own lines. The
post script then runs as signoff runs it, python3 -m clarm.measure BENCH from
the project's root with SIGNOFF_DIR set. Every figure is held against its
closed form from the stand-in's coefficients.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"

# Run settings, as signoff writes them
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SUPPLY = 1.8
TEMPERATURE = 27
TIMEOUT_SECONDS = 120

# Drive of the decks: one tone's EMF and its available power
RF_EMF = 0.020
INPUT_DBM = -30.0
LO_EMF = 0.502

# Stand-ins: pin loads, IF pole, supply draw
PIN_OHM = 100.0
SOURCE_SIDE_OHM = 25.0
LO_PIN_OHM = 25.0
POLE_HZ = 1 / (2 * math.pi * 1e3 * 7.9577e-12)
DRAW_OHM = 900.0

# Tolerances against the closed forms, in dB
FORM_DB = 0.2
LINEAR_DB = 0.05

# Highest floor of a clean stand-in run, far below the -60 dBc that voids a run
CLEAN_DBC = -100.0


def db(ratio):
    return 20 * math.log10(ratio)


def pole(frequency):
    """Magnitude of the stand-ins' IF pole."""
    return 1 / math.sqrt(1 + (frequency / POLE_HZ) ** 2)


def coefficients(stand_in):
    """The .param values of a stand-in file."""
    found = {}
    for line in (CASES / stand_in).read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+) = (\S+)", line.strip())
        if match:
            text = match.group(2)
            scale = 1e-3 if text.endswith("m") else 1.0
            found[match.group(1)] = float(text.removesuffix("m")) * scale
    assert found, f"{stand_in} holds no .param line"
    return found


def run(bench, stand_in, folder, edit=None):
    """Run a deck on a stand-in and its post script; return the figures and the post's output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not (CASES / stand_in).is_file():
        pytest.fail(f"stand-in {stand_in} is missing")

    # Lay out the run folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
    if edit:
        body = edit(body)
    head = [f"* {bench} on {stand_in}", f".temp {TEMPERATURE}", f".param vdd={SUPPLY}",
            f'.include "{CASES / stand_in}"']
    (folder / "run.sp").write_text("\n".join(head + body) + "\n")

    # Run the deck in one thread and time it
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice exit {result.returncode}\n{log[-2000:]}"
    assert not re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    core = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"\n{bench} on {stand_in}: ngspice {core:.2f} s of one core")
    return post(bench, folder)


def post(bench, folder):
    """Run the post script as signoff does; return its exit status, the figures and its output."""
    result = subprocess.run([sys.executable, "-m", "clarm.measure", bench], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    print(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def noted_floors(output, pattern):
    """The floors in dBc that a note of the post's output gives by pattern."""
    match = re.search(pattern, output)
    assert match, f"no floor note in\n{output}"
    return [float(value) for value in match.groups()]


def pin_amplitude():
    """Differential RF amplitude at the pins of one tone, with 100 ohm on each pin."""
    return RF_EMF * PIN_OHM / (PIN_OHM + SOURCE_SIDE_OHM)


def twotone_forms(values):
    """Gain, IIP3 and IIP2 of the polynomial stand-in in closed form."""
    linear, square, cubic = values["linear"], values["square"], values["cubic"]
    amplitude = pin_amplitude()

    # Fundamentals carry the cubic's compression; IM3 and IM2 follow the pole at their frequency
    fundamental = abs(linear * amplitude + 9 / 4 * cubic * amplitude ** 3) / 2
    third = 3 / 4 * abs(cubic) * amplitude ** 3 / 2
    second = abs(square) * amplitude ** 2
    pairs = [INPUT_DBM + (db(fundamental * pole(5e6)) - db(third * pole(4e6))) / 2,
             INPUT_DBM + (db(fundamental * pole(6e6)) - db(third * pole(7e6))) / 2]
    mean_db = (db(fundamental * pole(5e6)) + db(fundamental * pole(6e6))) / 2
    return {
        "gain_db": db(fundamental * pole(5e6) / amplitude),
        "iip3_dbm": min(pairs),
        "iip2_dbm": INPUT_DBM + mean_db - db(second * pole(1e6)),
    }


def test_twotone_matches_the_closed_form(tmp_path):
    values = coefficients("mixer_poly.sp")
    status, figures, output = run("twotone", "mixer_poly.sp", tmp_path)
    assert status == 0, output

    # Compare each figure with its closed form
    forms = twotone_forms(values)
    for name, form in forms.items():
        print(f"{name}: closed form {form:.4f}, measured {figures[name]:.4f}")
        assert figures[name] == pytest.approx(form, abs=FORM_DB), name
    assert figures["idd_ma"] == pytest.approx(SUPPLY / DRAW_OHM * 1e3, rel=1e-4)
    assert figures["iip3_floor_limited"] == 0
    assert figures["iip2_floor_limited"] == 0
    assert figures["floor_dbc"] < CLEAN_DBC


def test_twotone_with_one_corrupted_if_sample_fails(tmp_path):
    status, figures, output = run("twotone", "mixer_poly.sp", tmp_path)
    assert status == 0, output

    # Set one IF_P sample inside the window to -2.1e+3 V, which still parses, as design review DR23 did
    path = tmp_path / "twotone.txt"
    lines = path.read_text().splitlines()
    row = next(number for number, line in enumerate(lines[1:], start=1) if float(line.split()[0]) >= 0.7e-6)
    fields = lines[row].split()
    print(f"row {row + 1} at {fields[0]} s: v(if_p) {fields[1]} set to -2.1e+03")
    lines[row] = " ".join([fields[0], "-2.10000000e+03", *fields[2:]])
    path.write_text("\n".join(lines) + "\n")
    status, figures, output = post("twotone", tmp_path)
    assert status == 1
    assert re.search(r"twotone\.txt: IF floor at [-+]\d+\.\d\d dBc lies above the -60 dBc limit", output)
    assert not figures


def test_twotone_with_twice_the_rf_emf_leaves_the_closed_form(tmp_path):
    # Double the EMF on both sides, six times the available power of a tone
    def double(lines):
        return [line.replace(" 10m ", " 20m ").replace(" -10m ", " -20m ") for line in lines]

    values = coefficients("mixer_poly.sp")
    status, figures, output = run("twotone", "mixer_poly.sp", tmp_path, edit=double)
    assert status == 0, output
    forms = twotone_forms(values)
    for name in ("iip3_dbm", "iip2_dbm"):
        print(f"{name}: closed form {forms[name]:.4f}, measured with twice the EMF {figures[name]:.4f}")
        assert abs(figures[name] - forms[name]) > FORM_DB, name


def test_twotone_on_a_dead_output_fails(tmp_path):
    status, figures, output = run("twotone", "mixer_coupling.sp", tmp_path)
    assert status == 1
    assert "IF tone at 5 MHz missing" in output
    assert not figures


def drive_forms(values):
    """Gains over the EMF, differential and single-ended, of a leaking stand-in."""
    linear, leak = values["linear"], values["leak"]
    differential = linear * pin_amplitude() / 2 * pole(5e6)

    # Single-ended, RF_P sees the EMF through 50 ohm into 100 ohm and RF_N stays at zero
    plus = RF_EMF * PIN_OHM / (PIN_OHM + 2 * SOURCE_SIDE_OHM)
    single = abs(linear * plus + leak * plus / 2) / 2 * pole(5e6)
    return {"gain_diff_db": db(differential / RF_EMF), "gain_se_db": db(single / RF_EMF),
            "se_penalty_db": db(differential / single)}


@pytest.mark.parametrize("stand_in", ["mixer_leak_positive.sp", "mixer_leak_negative.sp"])
def test_drive_gives_the_hand_penalty(tmp_path, stand_in):
    values = coefficients(stand_in)
    status, figures, output = run("drive", stand_in, tmp_path)
    assert status == 0, output
    for name, form in drive_forms(values).items():
        print(f"{name}: hand {form:.4f}, measured {figures[name]:.4f}")
        assert figures[name] == pytest.approx(form, abs=LINEAR_DB), name
    floors = noted_floors(output, r"floor (\S+) dBc differential, (\S+) dBc single-ended")
    print(f"floors {floors} dBc, each below {CLEAN_DBC:g} dBc")
    assert max(floors) < CLEAN_DBC


def spread_forms(values):
    """The nine gains over the pins' RF of the law stand-in, by supply and temperature."""
    gains = {}
    for temperature in (-40, 27, 125):
        for supply in (1.62, 1.80, 1.98):
            linear = values["linear"] * supply / 1.8 * (1 + values["tempco"] * (temperature - 27))
            gains[(supply, temperature)] = db(linear / 2 * pole(5e6))
    return gains


def test_spread_gives_the_hand_gains(tmp_path):
    values = coefficients("mixer_law.sp")
    status, figures, output = run("spread", "mixer_law.sp", tmp_path)
    assert status == 0, output
    gains = spread_forms(values)
    for (supply, temperature), form in gains.items():
        label = f"{supply:.2f}".replace(".", "v") + ("_m40c" if temperature < 0 else f"_{temperature}c")
        print(f"{supply:.2f} V {temperature} C: hand {form:.4f} dB, measured {figures[f'gain_{label}_db']:.4f} dB")
        assert figures[f"gain_{label}_db"] == pytest.approx(form, abs=LINEAR_DB)
    spread = max(gains.values()) - min(gains.values())
    print(f"spread: hand {spread:.4f} dB, measured {figures['gain_spread_db']:.4f} dB")
    assert figures["gain_spread_db"] == pytest.approx(spread, abs=LINEAR_DB)
    (highest,) = noted_floors(output, r"highest floor (\S+) dBc")
    print(f"highest floor {highest:.2f} dBc, below {CLEAN_DBC:g} dBc")
    assert highest < CLEAN_DBC


@pytest.mark.parametrize("dropped, message", [
    # Without reset, alterparam leaves the supply at vdd
    ("reset", "supply reads 1.8000 V where 1.62 V was asked"),
    # Without option temp, every point runs at the deck's temperature
    ("option temp", "the temperature was not applied"),
])
def test_spread_deck_variant_fails(tmp_path, dropped, message):
    def drop(lines):
        kept = [line for line in lines if not line.strip().startswith(dropped)]
        assert len(kept) == len(lines) - 1
        return kept

    print(f"spread deck without {dropped}")
    status, figures, output = run("spread", "mixer_law.sp", tmp_path, edit=drop)
    assert status == 1
    assert message in output


def test_isolation_gives_the_hand_value(tmp_path):
    values = coefficients("mixer_coupling.sp")
    status, figures, output = run("isolation", "mixer_coupling.sp", tmp_path)
    assert status == 0, output

    # Each LO pin carries half its EMF, and drives its RF pin through 100 ohm beside 25 ohm
    lo_pin = LO_EMF / 2 * LO_PIN_OHM / (LO_PIN_OHM + SOURCE_SIDE_OHM)
    load = PIN_OHM * SOURCE_SIDE_OHM / (PIN_OHM + SOURCE_SIDE_OHM)
    delivered = sum((coupling * lo_pin * load) ** 2 / (2 * SOURCE_SIDE_OHM)
                    for coupling in (values["coupling_p"], values["coupling_n"]))
    form = 10 * math.log10(LO_EMF ** 2 / (8 * 50) / delivered)
    print(f"lo_rf_db: hand {form:.4f}, measured {figures['lo_rf_db']:.4f}")
    assert figures["lo_rf_db"] == pytest.approx(form, abs=LINEAR_DB)
    assert figures["lo_rf_floor_limited"] == 0


def test_isolation_of_exactly_zero_pins_gives_the_bound(tmp_path):
    status, figures, output = run("isolation", "mixer_isolated.sp", tmp_path)
    assert status == 0, output

    # Bound a leak of zero by the -180 dBm resolution and the 10 dB margin
    bound = 10 * math.log10(LO_EMF ** 2 / (8 * 50) / 1e-3) + 170
    print(f"lo_rf_db: bound {bound:.4f}, measured {figures['lo_rf_db']:.4f}")
    assert "power into the RF source exactly zero" in output
    assert figures["lo_rf_db"] == pytest.approx(bound, abs=1e-4)
    assert figures["lo_rf_floor_limited"] == 1


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        run("twotone", "no_such_mixer.sp", tmp_path)
