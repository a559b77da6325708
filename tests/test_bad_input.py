"""Bad input: sizing faults and failed Magic runs stop the build with one line."""

import os
import subprocess
import sys

import pytest

from clarm import sizing
from clarm.layout.magic import LayoutError, run_magic
from conftest import CASES, ROOT

SIZING_CASES = CASES / "sizing"

# Case file, words the one-line error must hold
BAD_SIZING = [
    ("missing_key.yaml", ["pair_without_width", "finger_width", "missing"]),
    ("below_minimum.yaml", ["narrow_quad", "finger_width", "below the kit's minimum"]),
    ("short_gate.yaml", ["short_pair", "length", "below the kit's minimum"]),
    ("unknown_kit.yaml", ["kit", "nokit"]),
    ("garbled.yaml", ["garbled.yaml", "not YAML"]),
    ("off_grid.yaml", ["odd_pair", "finger_width", "off the 5 nm grid"]),
    ("above_maximum.yaml", ["wide_quad", "fingers", "above the generator's maximum"]),
    ("unknown_primitive.yaml", ["some_mirror", "primitive", "current_mirror"]),
    ("unknown_key.yaml", ["spaced_ring", "spacing", "not a key of guard_ring"]),
    ("mirror_order.yaml", ["lopsided_mirror", "ratios", "no symmetric row"]),
    ("odd_units.yaml", ["odd_resistors", "units", "not a multiple of 2"]),
    ("odd_capacitors.yaml", ["three_capacitors", "capacitors", "no common-centroid split"]),
    ("pnp_rings.yaml", ["wide_pnp", "dummy_rings", "above the generator's maximum"]),
    ("pnp_gap.yaml", ["tight_pnp", "unit_gap", "below the kit's minimum"]),
    ("garbled_layout.yaml", ["key layout", "single start",
                             "mixes transistor terminals gate and resistor terminals plus"]),
]
GENERATORS = [
    ["-m", "clarm.layout.build"],
    ["-m", "clarm.netlist.render"],
]


def run_generator(generator, case, tmp_path):
    """Run a generator on a sizing case; return the completed process."""
    command = [sys.executable, *generator, str(SIZING_CASES / case)]
    command += ["--build", str(tmp_path)] if "build" in generator[-1] else [str(tmp_path)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.mark.parametrize("generator", GENERATORS, ids=["layout", "netlist"])
@pytest.mark.parametrize("case, words", BAD_SIZING, ids=[case for case, _ in BAD_SIZING])
def test_bad_sizing_stops_with_one_line(generator, case, words, tmp_path):
    # Expect a non-zero exit and one line naming the cell and key
    result = run_generator(generator, case, tmp_path)
    lines = result.stderr.strip().splitlines()
    print(f"{generator[-1]} on {case}: {lines}")
    assert result.returncode == 1
    assert len(lines) == 1
    for word in words:
        assert word in lines[0]


@pytest.mark.parametrize("generator", GENERATORS, ids=["layout", "netlist"])
def test_good_sizing_builds(generator, tmp_path):
    # Expect every cell of a good file
    result = run_generator(generator, "good.yaml", tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    for cell in ("small_pair", "small_quad", "small_ring", "small_mirror", "small_resistors",
                 "small_capacitors", "small_pnp"):
        assert cell in result.stdout


# A block's layout key, garbled one way each, and words the one-line error must hold
SMALL_PAIR = "{primitive: diff_pair, common: source, finger_width: 0.42, length: 0.15, fingers: 1}"
BAD_LAYOUTS = [
    ("[lone]", ["key layout is not a mapping of cells"]),
    ("{}", ["key layout is not a mapping of cells"]),
    ("{lone: {}}", ["cell lone", "not a mapping of groups and singles"]),
    ("{lone: {singles: [{gate: GS}]}}", ["cell lone", "key singles is not a mapping of singles"]),
    ("{lone: {singles: {}}}", ["cell lone", "key singles is not a mapping of singles"]),
    ("{lone: {dummies: {end: {gate: VSS}}}}", ["cell lone", "key dummies", "not one of"]),
    ("{lone: {singles: {start: {gate: 1}}}}", ["single start", "not a net name"]),
    ("{lone: {groups: {pair: [{gate: GA}]}}}", ["group pair", "two or more members"]),
    ("{small_pair: {singles: {start: {gate: GS}}}}", ["cell small_pair", "also under key cells"]),
]


def write_block(tmp_path, layout):
    """A block's sizing file in tmp_path with one sized cell and the given layout key, or none."""
    path = tmp_path / "block.yaml"
    text = f"kit: sky130A\nblock: small\ncells:\n  small_pair: {SMALL_PAIR}\n"
    path.write_text(text + (f"layout: {layout}\n" if layout else ""))
    return path


@pytest.mark.parametrize("layout, words", BAD_LAYOUTS, ids=[layout for layout, _ in BAD_LAYOUTS])
def test_garbled_layout_key_stops_both_readers(layout, words, tmp_path):
    # Expect the sizing reader and the layout reader to refuse the file with one line
    path = write_block(tmp_path, layout)
    for reader in (sizing.load, sizing.load_layout):
        with pytest.raises(sizing.SizingError) as error:
            reader(path)
        line = str(error.value)
        print(f"{reader.__name__} on layout {layout}: {line}")
        assert len(line.splitlines()) == 1
        assert line.startswith(f"sizing file {path}: key layout")
        for word in words:
            assert word in line


def test_layout_key_reads_with_and_without_key(tmp_path):
    # Read one layout entry of singles alone and one of both kinds, and a file without the key
    layout = ("{start_up: {singles: {pull: {gate: VSS, drain: N1}}},"
              " stage: {groups: {pair: [{gate: G1}, {gate: G2}]}, singles: {cap: {top: C1, bottom: VDD}}}}")
    path = write_block(tmp_path, layout)
    found = sizing.load_layout(path)
    print(found)
    assert found == {
        "start_up": {"groups": {}, "singles": {"pull": {"gate": "VSS", "drain": "N1"}}},
        "stage": {"groups": {"pair": [{"gate": "G1"}, {"gate": "G2"}]},
                  "singles": {"cap": {"top": "C1", "bottom": "VDD"}}},
    }
    assert list(sizing.load(path)) == ["small_pair"]
    plain = write_block(tmp_path, None)
    assert sizing.load_layout(plain) == {}
    assert list(sizing.load(plain)) == ["small_pair"]


def test_missing_sizing_file_fails(tmp_path):
    result = run_generator(GENERATORS[0], "no_such_file.yaml", tmp_path)
    assert result.returncode == 1
    assert "not found" in result.stderr


def test_failed_magic_run_names_its_log(tmp_path):
    # Run a script that stops before its end marker
    log = tmp_path / "broken.magic.log"
    with pytest.raises(LayoutError) as error:
        run_magic(CASES / "magic" / "broken.tcl", tmp_path, log)
    print(error.value)
    assert str(log) in str(error.value)
    assert log.is_file()


def test_missing_magic_fails(tmp_path, monkeypatch):
    # Hide Magic from the search path
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic not found"):
        run_magic(CASES / "magic" / "broken.tcl", tmp_path, tmp_path / "missing.log")


def test_missing_kit_fails(monkeypatch, tmp_path):
    # Point PDK_ROOT at an empty folder
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="kit magicrc not found"):
        run_magic(CASES / "magic" / "broken.tcl", tmp_path, tmp_path / "kit.log")
