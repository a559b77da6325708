"""Operating points of the bias's dc bench on the real deck: the live point, and the run that cannot reach one.

Each test writes the real dc bench benches/bias_dc.sp after the model
header of tt and the bias block's rendered schematic, as signoff does, into
a folder of its own, runs it in ngspice and then python3 -m clarm.measure dc.
One test runs the real startup bench beside it and holds the dc bench's
point to the end of a slow supply ramp. Two patches of tests/cases/benches
change a copy of the bench: one makes source stepping fail, the other takes
back ngspice's transient fallback.
"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from clarm.study import bias_margins
from clarm.study.runs import SPICEINIT, model_header
from conftest import ROOT

BENCH = ROOT / "benches" / "bias_dc.sp"
STARTUP = ROOT / "benches" / "bias_startup.sp"
CASES = ROOT / "tests" / "cases" / "benches"
SOURCE_STEPPING_FAILS = CASES / "bias_dc_source_stepping_fails.patch"
TRANSIENT_FALLBACK = CASES / "bias_dc_transient_fallback.patch"
TIMEOUT_SECONDS = 300

# Agreement of the source-stepping point with the ramp's end, as a share
CURRENT_SHARE = 1e-3


def bench_copy(folder, patches=()):
    """A copy of the dc bench in folder, with the patches applied."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "benches" / "bias_dc.sp"
    copy.parent.mkdir(exist_ok=True)
    shutil.copy(BENCH, copy)
    for patch in patches:
        result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name} does not apply: {result.stdout}{result.stderr}"
    return copy.read_text()


def run(folder, bench):
    """Run the bench at tt on the schematic, then the post script; return both outputs and their exit codes."""
    title, body = bench.split("\n", 1)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(title + "\n" + model_header("tt", "typical", 1.8, 27) + bias_margins.netlist() + body)
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print(f"running the dc bench in {folder.name}", flush=True)
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    post = subprocess.run([sys.executable, "-m", "clarm.measure", "dc", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=TIMEOUT_SECONDS)
    return simulation, post, folder


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def fell_back(output):
    return "Transient op started" in output


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return run(folder, bench_copy(folder))


def test_the_bench_reaches_every_point_by_source_stepping(plain):
    simulation, post, _ = plain
    output = simulation.stdout + simulation.stderr
    print(post.stdout)
    assert simulation.returncode == 0 and not re.search(r"^\s*error\b", output, re.IGNORECASE | re.MULTILINE)
    assert output.count("Source stepping completed") == 4
    assert not fell_back(output)
    assert post.returncode == 0


def test_the_point_is_where_a_slow_supply_ramp_settles(tmp_path, plain):
    # Run the real startup bench at tt with the 100 us ramp, 100 us before its end
    folder = tmp_path / "startup"
    folder.mkdir()
    title, body = STARTUP.read_text().split("\n", 1)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(title + "\n" + model_header("tt", "typical", 1.8, 27) + ".param ramp=100u\n"
                                   + bias_margins.netlist() + body)
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print("running the startup bench", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    assert result.returncode == 0, result.stderr[-500:]

    # Compare the ramp's last sample with the dc bench's point at 1.80 V, output by output
    ramp = last_row(folder / "startup.txt")
    point = last_row(plain[2] / "dc_1.80.txt")
    outputs = [name for name in point if name.startswith("i(vib_")]
    assert len(outputs) == 6 and set(outputs) <= set(ramp)
    for name in outputs:
        print(f"{name}: dc bench {point[name]:.6g} A, end of the ramp {ramp[name]:.6g} A")
        assert ramp[name] == pytest.approx(point[name], rel=CURRENT_SHARE)


def last_row(path):
    """The last row of a wrdata file by column name; refuse a file without rows."""
    lines = path.read_text().split("\n")
    header, rows = lines[0].split(), [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path.name}: no rows or a garbled row")
    return dict(zip(header, map(float, rows[-1])))


def test_a_point_that_source_stepping_cannot_reach_voids_the_run(tmp_path):
    simulation, post, _ = run(tmp_path, bench_copy(tmp_path, [SOURCE_STEPPING_FAILS]))
    output = simulation.stdout + simulation.stderr
    print(post.stderr.strip())
    assert "source stepping failed" in output
    assert not fell_back(output)
    assert re.search(r"^Error: The operating point could not be simulated", output, re.MULTILINE)
    assert post.returncode != 0


def test_the_old_fallback_took_a_false_point_without_a_word(tmp_path, plain):
    # Show that the failing case falls back without the bench's guard
    simulation, post, folder = run(tmp_path, bench_copy(tmp_path, [SOURCE_STEPPING_FAILS, TRANSIENT_FALLBACK]))
    output = simulation.stdout + simulation.stderr
    fallen, stepped = figures(post.stdout), figures(plain[1].stdout)
    print(f"fallen back: line_reg_pct {fallen.get('line_reg_pct')}, source stepping {stepped['line_reg_pct']}")
    assert fell_back(output) and simulation.returncode == 0 and post.returncode == 0

    # Find the output furthest from the live point over the three supplies
    shares = []
    for supply in ("1.62", "1.80", "1.98"):
        point, live = last_row(folder / f"dc_{supply}.txt"), last_row(plain[2] / f"dc_{supply}.txt")
        shares += [(abs(point[name] / live[name] - 1), name, supply) for name in live if name.startswith("i(vib_")]
    share, name, supply = max(shares)
    print(f"furthest output: {name} at {supply} V, {100 * share:.2f} % from the live point")

    # Hold it ten times further off than the ramp's agreement with the live point
    assert share > 10 * CURRENT_SHARE
