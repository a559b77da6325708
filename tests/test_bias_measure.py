"""Start-up figure of the bias from synthetic and real waveforms.

Most tests write startup.txt and startup_live.txt with numpy in ngspice's
wrdata format, with currents whose settle time is known, and compare the
figures of clarm.measure startup with it. The last tests run the stand-in
deck tests/cases/benches/startup_rc.sp in ngspice, whose outputs follow the
supply ramp through RC filters, and compare its figures with their closed
form.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from clarm.measure.bias import startup
from clarm.measure.waveform import MeasureError
from conftest import ROOT

STAND_IN = ROOT / "tests" / "cases" / "benches" / "startup_rc.sp"

# Final supply in V, its ramp time and its 90 % point in s
SUPPLY = 1.8
RAMP = 1e-6
START = 0.9e-6

# Time step and run end of the synthetic waveforms, in s
STEP = 1e-9
RUN_END = 20e-6

# Live current of an output, in A
LIVE = 10e-6

# Agreement with a known settle time, in us
TOLERANCE_US = 1e-6

# Run settings of the real deck, as signoff writes them
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TEMPERATURE = 27
TIMEOUT_SECONDS = 120

# Agreement of the real deck with its closed form, in us, a fiftieth of its 5 ns step
FORM_US = 1e-4


def axis(end=RUN_END, step=STEP):
    """Time axis from 0 to end in equal steps."""
    return step * np.arange(int(round(end / step)) + 1)


def ramp(time, final=SUPPLY):
    """Supply ramped from 0 V to final over RAMP."""
    return final * np.minimum(1.0, time / RAMP)


def write_table(path, names, table):
    """Write a table as ngspice's wrdata does under wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<17s}" for name in names) + "\n")
        np.savetxt(handle, np.atleast_2d(table), fmt="% .10e", delimiter=" ", newline=" \n")
    return path


def write_run(folder, time, currents, supply=None, live=None, live_supply=SUPPLY):
    """Write startup.txt with the currents by output name, and startup_live.txt with their live currents."""
    supply = ramp(time) if supply is None else supply
    live = {name: LIVE for name in currents} if live is None else live
    vectors = [f"i(vib_{name})" for name in currents]
    write_table(folder / "startup.txt", ["time", "v(vdd)", *vectors],
                np.column_stack([time, supply, *currents.values()]))
    write_table(folder / "startup_live.txt", ["vdd", *(f"i(vib_{name})" for name in live)],
                [live_supply, *live.values()])


def sits(time, offset, until, level=LIVE):
    """Current that rises to level (1 + offset) by half the ramp, sits there and steps to level at sample until."""
    current = level * (1 + offset) * np.minimum(1.0, time / (RAMP / 2))
    current[until:] = level
    return current


def sits_settle(time, offset, until):
    """Settle time in us of sits(), interpolated across the step from level (1 + offset) to level."""
    share = (offset - 0.02) / offset
    return (time[until - 1] + share * (time[until] - time[until - 1]) - START) * 1e6


def exponential(time, step, tau, level=LIVE):
    """Current that holds level - step until the 90 % point and then settles to level with tau."""
    return level - step * np.exp(-np.maximum(time - START, 0.0) / tau)


def measure(folder):
    """Run the start-up script; print and return its figures."""
    figures, notes = startup(folder)
    for note in notes:
        print(f"  {note}")
    return figures


def sample(time, seconds):
    """Index of the sample at a time."""
    return int(round(seconds / (time[1] - time[0])))


# Settle time

def test_settled_before_the_90_percent_point_prints_zero(tmp_path):
    # Settle with 20 ns, 45 time constants before the 90 % point
    time = axis()
    write_run(tmp_path, time, {"ref": LIVE * (1 - np.exp(-time / 20e-9))})
    print("output settled before the 90 % point:")
    figures = measure(tmp_path)
    assert figures["settle_us"] == 0.0
    assert figures["settle_ref_us"] == 0.0


@pytest.mark.parametrize("offset", [0.021, 0.019], ids=["outside_2.1", "inside_1.9"])
def test_offset_until_a_known_time(offset, tmp_path):
    time = axis()
    until = sample(time, 3e-6)
    write_run(tmp_path, time, {"ref": sits(time, offset, until)})
    print(f"output {offset * 100:.1f} % off until 3 us:")
    figures = measure(tmp_path)

    # Expect the step's crossing less the 90 % time outside the band, and zero inside it
    hand = sits_settle(time, offset, until) if offset > 0.02 else 0.0
    print(f"  settle_us: hand {hand:.9f}, measured {figures['settle_us']:.9f}")
    assert figures["settle_us"] == pytest.approx(hand, abs=TOLERANCE_US)
    if offset > 0.02:
        assert abs(figures["settle_us"] - (3.0 - 0.9)) <= STEP * 1e6


@pytest.mark.parametrize("sign", [1, -1], ids=["sourced", "sunk"])
@pytest.mark.parametrize("share", [1.0, 0.5, -0.5], ids=["from_zero", "from_half", "from_above"])
def test_exponential_matches_its_closed_form(share, sign, tmp_path):
    # Settle with 1 us over 19.1 us, so the last sample lies 5e-9 of the step from the final value
    tau = 1e-6
    time = axis()
    current = sign * exponential(time, share * LIVE, tau)
    write_run(tmp_path, time, {"ref": current}, live={"ref": sign * LIVE})
    print(f"exponential step of {share:+.1f} times the final current, ammeter sign {sign:+d}:")
    figures = measure(tmp_path)

    # Compare with tau ln(step / (0.02 final))
    form = tau * math.log(abs(share) * LIVE / (0.02 * LIVE)) * 1e6
    print(f"  settle_us: closed form {form:.9f}, measured {figures['settle_us']:.9f}")
    assert figures["settle_us"] == pytest.approx(form, abs=TOLERANCE_US)


@pytest.mark.parametrize("slow_first", [True, False], ids=["slow_first", "slow_second"])
def test_worst_output_is_printed(slow_first, tmp_path):
    # Step one output at 2 us and the other at 5 us, 2.5 % off before
    time = axis()
    fast, slow = sample(time, 2e-6), sample(time, 5e-6)
    currents = {"ref": sits(time, 0.025, fast), "casc": sits(time, 0.025, slow)}
    if slow_first:
        currents = {"casc": currents["casc"], "ref": currents["ref"]}
    write_run(tmp_path, time, currents)
    print(f"outputs {' '.join(currents)}, casc the slower:")
    figures = measure(tmp_path)

    # Require each output's time and the larger as settle_us
    hands = {"settle_ref_us": sits_settle(time, 0.025, fast), "settle_casc_us": sits_settle(time, 0.025, slow)}
    for name, hand in hands.items():
        print(f"  {name}: hand {hand:.9f}, measured {figures[name]:.9f}")
        assert figures[name] == pytest.approx(hand, abs=TOLERANCE_US)
    assert figures["settle_us"] == figures["settle_casc_us"]
    assert list(figures) == ["settle_us", *(f"settle_{name}_us" for name in currents)]


@pytest.mark.parametrize("share, settles", [(0.49, True), (0.51, False)], ids=["inside_hold", "past_hold"])
def test_hold_is_half_the_time_after_the_90_percent_point(share, settles, tmp_path):
    time = axis()
    until = sample(time, START + share * (RUN_END - START))
    write_run(tmp_path, time, {"ref": sits(time, 0.025, until)})
    print(f"output 2.5 % off until {share * 100:.0f} % of the time after the 90 % point:")
    if settles:
        figures = measure(tmp_path)
        assert figures["settle_us"] == pytest.approx(sits_settle(time, 0.025, until), abs=TOLERANCE_US)
    else:
        with pytest.raises(MeasureError, match="output IB_REF does not settle") as error:
            startup(tmp_path)
        print(f"  {error.value}")


def ringing(time):
    """Current that rings by 5 % with a 2 us period after the 90 % point, ending on a zero of the ring."""
    return LIVE * (1 + 0.05 * np.sin(2 * np.pi * np.maximum(time - START, 0.0) / 2e-6))


def drifting(time):
    """Current that drifts from 90 % to 100 % of its final value over the time after the 90 % point."""
    return LIVE * (0.9 + 0.1 * np.clip((time - START) / (time[-1] - START), 0.0, 1.0))


@pytest.mark.parametrize("shape", [ringing, drifting], ids=["ringing", "drifting"])
def test_waveform_that_never_settles_fails(shape, tmp_path):
    time = axis(START + 20e-6)
    write_run(tmp_path, time, {"ref": shape(time)})
    with pytest.raises(MeasureError, match="output IB_REF does not settle") as error:
        startup(tmp_path)
    print(f"{shape.__name__} output: {error.value}")


# Final current against the live current

def test_stuck_at_zero_fails(tmp_path):
    # Hold 1 pA of leakage against a live current of 10 uA
    time = axis()
    write_run(tmp_path, time, {"ref": np.full_like(time, 1e-12)})
    with pytest.raises(MeasureError, match="output IB_REF: final current 1e-06 uA .* from the live current 10 uA")\
            as error:
        startup(tmp_path)
    print(f"output stuck at zero: {error.value}")


@pytest.mark.parametrize("offset", [0.021, -0.021, 0.019, -0.019])
def test_final_current_against_the_live_current(offset, tmp_path):
    time = axis()
    write_run(tmp_path, time, {"ref": exponential(time, LIVE * (1 + offset), 1e-6, LIVE * (1 + offset))})
    print(f"final current {offset * 100:+.1f} % off the live current:")
    if abs(offset) > 0.02:
        with pytest.raises(MeasureError, match=r"beyond 2 %, so the start-up has not reached the live state") \
                as error:
            startup(tmp_path)
        print(f"  {error.value}")
    else:
        figures = measure(tmp_path)

        # Expect 1 us ln 50 from zero
        assert figures["settle_us"] == pytest.approx(math.log(50), abs=TOLERANCE_US)


# Faults that void a run

def settled(folder, **options):
    """Write a run of one output that settles with 1 us from zero."""
    time = options.pop("time", axis())
    currents = options.pop("currents", {"ref": exponential(time, LIVE, 1e-6)})
    write_run(folder, time, currents, **options)


def garble(path, row, edit):
    """Replace the fields of one line by edit(fields)."""
    lines = path.read_text().splitlines()
    lines[row] = " ".join(edit(lines[row].split()))
    path.write_text("\n".join(lines) + "\n")


def cut_at(folder, seconds):
    """Write a settled run that ends at a time."""
    settled(folder, time=axis(seconds))


FAULTS = {
    "missing file": (lambda folder: None, r"waveform file .*startup\.txt is missing"),
    "empty file": (lambda folder: (folder / "startup.txt").write_text(""), r"startup\.txt is empty"),
    "missing live file": (lambda folder: (settled(folder), (folder / "startup_live.txt").unlink()),
                          r"operating point file .*startup_live\.txt is missing"),
    "garbled row": (lambda folder: (settled(folder), garble(folder / "startup.txt", 5000,
                                                           lambda fields: [fields[0], "ngspice", fields[2]])),
                    r"startup\.txt line 5001: unparsed line"),
    "missing column": (lambda folder: (settled(folder), garble(folder / "startup.txt", 5000,
                                                              lambda fields: fields[:2])),
                       r"startup\.txt line 5001: 2 columns, expected 3"),
    "garbled live row": (lambda folder: (settled(folder), garble(folder / "startup_live.txt", 1,
                                                                lambda fields: [fields[0], "nan"])),
                         r"startup_live\.txt line 2: value not finite"),
    "no output column": (lambda folder: write_table(folder / "startup.txt", ["time", "v(vdd)"],
                                                    np.column_stack([axis(), ramp(axis())])),
                         r"no i\(vib_NAME\) column, so no output to measure"),
    "supply current as an output": (lambda folder: write_table(folder / "startup.txt", ["time", "v(vdd)", "i(vdd)"],
                                                               np.column_stack([axis(), ramp(axis()), ramp(axis())])),
                                    r"column 'i\(vdd\)' is not an output's ammeter current"),
    "no supply column": (lambda folder: write_table(folder / "startup.txt", ["time", "i(vib_ref)"],
                                                    np.column_stack([axis(), ramp(axis())])),
                         r"header 'time i\(vib_ref\)', expected 'time v\(vdd\)'"),
    "live outputs differ": (lambda folder: settled(folder, live={"bias": LIVE}),
                            r"header 'vdd i\(vib_bias\)', expected 'vdd i\(vib_ref\)'"),
    "live outputs in another order": (lambda folder: settled(
        folder, currents={"ref": exponential(axis(), LIVE, 1e-6), "casc": exponential(axis(), LIVE, 1e-6)},
        live={"casc": LIVE, "ref": LIVE}), r"expected 'vdd i\(vib_ref\) i\(vib_casc\)'"),
    "live file without setscale": (lambda folder: (settled(folder), garble(folder / "startup_live.txt", 0,
                                                                          lambda fields: ["filter_ref", *fields[1:]])),
                                   r"header 'filter_ref i\(vib_ref\)', expected 'vdd i\(vib_ref\)'"),
    "live file of two rows": (lambda folder: (settled(folder), (folder / "startup_live.txt").write_text(
        (folder / "startup_live.txt").read_text() + " 1.8 1e-05\n")), r"2 data rows, an operating point has one"),
    "time not rising": (lambda folder: (settled(folder), garble(folder / "startup.txt", 5000,
                                                               lambda fields: ["1e-9", *fields[1:]])),
                        r"time does not rise after 4\.998e-06 s \(row 5000\)"),
    "short waveform": (lambda folder: cut_at(folder, 0.95e-6),
                       r"the supply ends at 1\.7100 V and the operating point's is 1\.8000 V, so the run is short"),
    "supply below 90 %": (lambda folder: settled(folder, supply=ramp(axis(), final=1.6)),
                          r"never reaches 90 % of its final 1\.8000 V, it peaks at 1\.6000 V"),
    "supply without a ramp": (lambda folder: settled(folder, supply=np.full_like(axis(), SUPPLY)),
                              r"the supply starts at 1\.8000 V, already 90 % of its final 1\.8000 V"),
    "live point at another supply": (lambda folder: settled(folder, live_supply=1.62),
                                     r"the supply ends at 1\.8000 V and the operating point's is 1\.6200 V"),
    "few samples in the hold": (lambda folder: settled(folder, time=axis(step=2e-6)),
                                r"waveform is short, 5 samples in the hold of the last 9\.1 us, at least 10"),
    "zero live current": (lambda folder: settled(folder, live={"ref": 0.0}),
                          r"output IB_REF: the live current is exactly zero"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_fault_voids_the_run(fault, tmp_path):
    spoil, message = FAULTS[fault]
    spoil(tmp_path)
    with pytest.raises(MeasureError, match=message) as error:
        startup(tmp_path)
    print(f"startup with {fault}: {error.value}")


# Command line

def run_measure(folder):
    """Run python3 -m clarm.measure startup on a folder; return the completed process."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "clarm.measure", "startup", str(folder)], cwd=ROOT,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=TIMEOUT_SECONDS)


def printed(output):
    """The name = number lines of the script's output."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_command_prints_every_output(tmp_path):
    time = axis()
    write_run(tmp_path, time, {"ref": exponential(time, LIVE, 1e-6), "casc": exponential(time, LIVE, 0.5e-6)})
    result = run_measure(tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["settle_us", "settle_ref_us", "settle_casc_us"]
    assert figures["settle_us"] == pytest.approx(math.log(50), abs=1e-6)
    assert figures["settle_casc_us"] == pytest.approx(0.5 * math.log(50), abs=1e-6)


def test_command_fails_on_a_stuck_output(tmp_path):
    time = axis()
    write_run(tmp_path, time, {"ref": exponential(time, LIVE, 1e-6), "casc": np.zeros_like(time)})
    result = run_measure(tmp_path)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "clarm.measure startup: error: output IB_CASC: final current 0 uA" in result.stderr
    assert not printed(result.stdout)


# Real deck in ngspice

def stand_in_values():
    """The .param values of the stand-in deck."""
    found = {}
    for line in STAND_IN.read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    assert found, f"{STAND_IN.name} holds no .param line"
    return found


def rc_entry(tau, ramp_time):
    """Time in s where an RC low-pass of a ramp last enters the 2 % band of its final value."""
    # Deviation at the ramp's end, as a share of the final value
    left = tau / ramp_time * (1 - math.exp(-ramp_time / tau))
    if left > 0.02:
        return ramp_time + tau * math.log(left / 0.02)

    # Solve 1 - t / ramp + tau / ramp (1 - exp(-t / tau)) = 0.02 inside the ramp, by fixed point
    entry = 0.98 * ramp_time
    for _ in range(100):
        entry = 0.98 * ramp_time + tau * (1 - math.exp(-entry / tau))
    return entry


def run_stand_in(folder, ramp_text, edit=None):
    """Run the stand-in deck with a ramp and the post script; return the exit status, figures and output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not STAND_IN.is_file():
        pytest.fail(f"stand-in {STAND_IN} is missing")

    # Lay out the run folder as signoff does
    (folder / ".spiceinit").write_text(SPICEINIT)
    head = [f"* startup on {STAND_IN.name}", f".temp {TEMPERATURE}", f".param vdd={SUPPLY}",
            f".param ramp={ramp_text}"]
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
    assert not re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    print(f"\nngspice ran {STAND_IN.name} with a {ramp_text} ramp")

    # Run the post script as signoff does
    post = subprocess.run([sys.executable, "-m", "clarm.measure", "startup"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    print(post.stdout + post.stderr)
    return post.returncode, printed(post.stdout), post.stdout + post.stderr


@pytest.mark.parametrize("ramp_text, ramp_time", [("1u", 1e-6), ("100u", 100e-6)])
def test_stand_in_deck_matches_the_closed_form(ramp_text, ramp_time, tmp_path):
    values = stand_in_values()
    status, figures, output = run_stand_in(tmp_path, ramp_text)
    assert status == 0, output

    # Read what ngspice wrote after the op, a vdd scale and then the ammeters
    live = (tmp_path / "startup_live.txt").read_text().splitlines()
    print(f"startup_live.txt: {live}")
    assert live[0].split() == ["vdd", "i(vib_ref)", "i(vib_casc)"]
    assert [float(field) for field in live[1].split()] == pytest.approx(
        [SUPPLY, values["gm_ref"] * SUPPLY, -values["gm_casc"] * SUPPLY], rel=1e-9)

    # Compare each output with the RC low-pass of the ramp
    forms = {name: (rc_entry(values[f"tau_{name}"], ramp_time) - 0.9 * ramp_time) * 1e6 for name in ("ref", "casc")}
    forms = {"settle_us": max(forms.values()), **{f"settle_{name}_us": form for name, form in forms.items()}}
    for name, form in forms.items():
        print(f"{name}: closed form {form:.6f}, measured {figures[name]:.6f}")
        assert figures[name] == pytest.approx(form, abs=FORM_US), name


def test_stand_in_deck_with_its_op_at_another_supply_fails(tmp_path):
    # Hold the op at 1.62 V while the ramp ends at 1.8 V
    def lower(lines):
        edited = [line.replace("dc {vdd}", "dc 1.62") for line in lines]
        assert edited != lines
        return edited

    print("stand-in deck with the dc value of its supply at 1.62 V")
    status, figures, output = run_stand_in(tmp_path, "1u", edit=lower)
    assert status == 1
    assert "the supply ends at 1.8000 V and the operating point's is 1.6200 V" in output
    assert not figures
