"""Saturation margins of the bias: live operating points, the committed results and the check's logic."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from clarm import results
from clarm.results import MARGIN_MINIMUM, MARGIN_POINTS, CheckError
from clarm.study import bias_margins
from clarm.study.runs import figures_of, model_header, run_deck


@pytest.fixture(scope="module")
def text():
    return bias_margins.netlist()


@pytest.fixture(scope="module")
def devices(text):
    return results.saturated_devices(text)


@pytest.fixture(scope="module")
def live(tmp_path_factory, text, devices):
    """Every point's margins, run now on the schematic, by (point, device)."""
    runs = tmp_path_factory.mktemp("margins")
    print(f"\nrunning {len(MARGIN_POINTS)} operating points of {len(devices)} devices")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {point: pool.submit(bias_margins.run_point, runs / point, point, text, devices)
                   for point in MARGIN_POINTS}
        found = {(point, label): value for point, future in futures.items()
                 for label, value in future.result().items()}
    return found


# Live runs of the schematic

def test_every_device_keeps_its_margin_at_every_point(live, devices):
    print("\n".join(results.margin_table(live, [label for label, _ in devices])))
    assert results.margin_misses(live) == []


def test_committed_margins_are_this_netlists_and_match_the_live_runs(text, live):
    committed = results.read_margins(text)
    assert committed.keys() == live.keys()
    worst = max(abs(committed[key] - live[key]) for key in live)
    print(f"largest difference to the committed run: {worst:.2e} V")
    assert worst < 1e-4


def test_margins_match_node_voltages_and_a_hand_vdsat(tmp_path, text):
    # Read the tail, a pfet source and an nfet sink at tt and 1.80 V
    chosen = {"tail": "v(xdut.t)", "sources.mref": "v(vdd) - v(xdut.source_ref)", "sinks.mout2": "v(ib_sources)"}
    paths = dict(results.saturated_devices(text))
    lines = [".control", "optran 0 0 1 0 0 0", "op"]
    for index, (label, across) in enumerate(chosen.items()):
        for quantity in ("vds", "vdsat", "id", "gm"):
            lines += [f"let {quantity}_{index} = @{paths[label]}[{quantity}]",
                      f'echo "{quantity}_{index} = $&{quantity}_{index}"']
        lines += [f"let across_{index} = {across}", f'echo "across_{index} = $&across_{index}"']
    section, resistor_corner, supply, temperature = MARGIN_POINTS["tt_1.80"]
    deck = (model_header(section, resistor_corner, supply, temperature) + text + bias_margins.bench_circuit()
            + "\n".join(lines + [".endc", ".end"]) + "\n")
    output, _ = run_deck(tmp_path / "hand", deck)
    names = [f"{quantity}_{index}" for index in range(len(chosen)) for quantity in ("vds", "vdsat", "id", "gm", "across")]
    found = figures_of(output, names)
    for index, label in enumerate(chosen):
        vds, vdsat = found[f"vds_{index}"], found[f"vdsat_{index}"]
        hand = 2 * found[f"id_{index}"] / found[f"gm_{index}"]
        print(f"{label}: VDS {vds:.4f} V across its nodes {found[f'across_{index}']:.4f} V, "
              f"VDSAT {vdsat:.4f} V against 2 Id/gm {hand:.4f} V")

        # Hold VDS to the node voltages, in the device's own sense
        assert vds == pytest.approx(found[f"across_{index}"], abs=1e-3)

        # Hold VDSAT within a factor of 2 Id/gm that a swapped or doubled figure leaves
        assert 0.6 * hand < vdsat < 1.05 * hand


# Logic of the check

def test_a_margin_just_below_the_minimum_is_missed():
    found = {("tt_1.62", "tail"): MARGIN_MINIMUM - 1e-4, ("tt_1.62", "load_a"): MARGIN_MINIMUM + 1e-4}
    assert results.margin_misses(found) == [("tail", "tt_1.62", MARGIN_MINIMUM - 1e-4)]


@pytest.mark.parametrize("order", [("tt_1.62", "ss_hot_low_1.62"), ("ss_hot_low_1.62", "tt_1.62")])
def test_the_least_margin_is_found_in_either_order(order):
    values = {"tt_1.62": 0.31, "ss_hot_low_1.62": 0.13}
    found = {(point, "tail"): values[point] for point in order}
    assert results.least_margins(found) == {"tail": (0.13, "ss_hot_low_1.62")}


def test_devices_leave_out_dummies_and_switches(devices):
    labels = [label for label, _ in devices]
    print(f"{len(labels)} devices: {' '.join(labels)}")
    assert not any("dummy" in label or label.startswith("start") for label in labels)
    assert {"tail", "amplifier_a", "sources.mref", "sources.cref", "sinks.mout2"} <= set(labels)
    assert len(labels) == len(set(labels))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt bias ", ".subckt other "), "no subcircuit bias"),
    (lambda text: re.sub(r"(?m)^X\S+ .*sky130_fd_pr__\w*fet\w* .*$", "", text), "no transistor"),
])
def test_a_netlist_without_the_block_or_its_devices_is_refused(text, edit, message):
    with pytest.raises(CheckError, match=message):
        results.saturated_devices(edit(text))


def test_a_device_that_ngspice_does_not_know_fails_the_run(tmp_path, text):
    wrong = [("nowhere", "m.xdut.xnowhere_0_0.msky130_fd_pr__nfet_01v8")]
    with pytest.raises(CheckError):
        bias_margins.run_point(tmp_path / "wrong", "tt_1.80", text, wrong)


def test_results_of_another_netlist_are_refused(text):
    with pytest.raises(CheckError, match="another bias netlist"):
        results.read_margins(text + "* changed\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no netlist digest"),
    (lambda lines: lines[:2] + ["point,margin_v"] + lines[3:], "no header"),
    (lambda lines: lines + ["tt_1.62,tail,wide"], "unparsed line"),
    (lambda lines: lines + ["tt_2.50,tail,0.2"], "unparsed line"),
    (lambda lines: lines + ["tt_1.62,tail,nan"], "not finite"),
    (lambda lines: [line for line in lines if not line.startswith("ff_cold_high_1.98,tail,")],
     "no tail at ff_cold_high_1.98"),
])
def test_garbled_results_are_refused(tmp_path, text, edit, message):
    lines = results.MARGINS_FILE.read_text().splitlines()
    path = tmp_path / "bias_margins.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(CheckError, match=message):
        results.read_margins(text, path)


def test_missing_results_are_refused(tmp_path, text):
    with pytest.raises(CheckError, match="missing"):
        results.read_margins(text, tmp_path / "bias_margins.csv")
