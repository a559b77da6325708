"""Gm-stage study of the mixer.

    python3 -m clarm.study.gm_study [--workers N] [--runs build/gm_study] [--out clarm/analysis/data/gm_study.csv]

The study runs each candidate Gm stage on the schematic, built from the
primitives' templates with sizes from the hand analysis:

| Candidate | Stage |
| --- | --- |
| pmos | the design of clarm/analysis/data/gm_study_sizing.yaml, sizing/mixer.yaml when the study chose the stage: PMOS quasi pair in common gate, sourcing into the input device's node, PMOS followers of the opposite input, NMOS sinks for the quad |
| pmos_half | the same with half the quasi-pair fingers, as the quasi_pair_half fault does |
| nmos | NMOS quasi pair in common gate, sinking from the input device's node, NMOS followers of the opposite input |
| gilbert | the plain Gilbert input pair at the same differential transconductance and current density |

Every candidate runs under the PTAT law of the sizing file: its ideal
current sources follow (T / 300.15 K) over the resistor corner, so the law
holds inside a deck that sweeps temperature. The input pair is `diff_pair`,
its degeneration and the loads are `res_array` units of res_xhigh_po, the
quad is `switch_quad` and the baseband capacitors are `mim_array`.

For each candidate at tt, ss_hot_low and ff_cold_high the study runs:

| Deck | What it runs | Figures |
| --- | --- | --- |
| stage | the stage alone, each drain held at the tail target through its own ammeter: op, AC at 920 MHz driven differentially, in common mode and single-ended, noise at 905 and 925 MHz with the 25 ohm sources, and the two-tone transient of the measurement conventions | linear common-mode rejection, differential and single-ended transconductance, output noise current, IIP3 of the stage, 1 MHz common-mode IM2 current and each path's own square term |
| headroom | the stage alone at ss, 1.62 V and -40 C | each device's VDS above its saturation edge 2 ID / gm, and the room left for the ideal sources |
| spread | the stage with the quad, loads and baseband capacitors in benches/spread.sp | the nine gains of the 3 x 3 grid and their spread |
| twotone | the same mixer cell with fixed offsets in benches/twotone.sp | gain, IIP3 and IIP2 with fixed offsets |
| current | the mixer cell's operating point at ss_hot_low, with the law in sign-off and by the card | the whole mixer's supply current, with the bias core and mirror references of the hand analysis added |

The study cell keeps these parts ideal, since they have no primitive or no
block yet: the bias references, sinks and sources (current sources), the
tail target and follower gate bias (voltage sources), each replica loop (an
amplifier of gain 1000 clamped to the rails, behind a 1 ms low-pass), the replicas' degeneration,
the gate-bias resistors and the coupling capacitors. The low-pass lets one
deck run op, AC, noise and a transient on the loops' own bias, where an
instantaneous loop rings in a transient.

Each run has its own folder under --runs with a .spiceinit that pins
ngspice to one thread, and the runs go side by side, one a core. A run
that fails, times out or prints no figure stops the study with exit 1.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from clarm import sizing
from clarm.analysis import budgets, design, operating
from clarm.analysis.devices import DeviceError, DeviceTable
from clarm.analysis.design import table_design
from clarm.analysis.law import current_factor
from clarm.analysis.stage import Currents, Sizes, fit
from clarm.measure import mixer as benches
from clarm.measure.spectrum import phasors
from clarm.measure.waveform import STEP, MeasureError, read_wrdata, uniform
from clarm.netlist.render import render
from clarm.results import CheckError, digest, results_lines
from clarm.study.runs import figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "clarm" / "analysis" / "data" / "devices.csv"
# Run the sizing file of the commit that chose the Gm stage, kept beside the results, since the
# mixer's template has since moved its currents to the bias block's outputs
SIZING = ROOT / "clarm" / "analysis" / "data" / "gm_study_sizing.yaml"
RESULTS = ROOT / "clarm" / "analysis" / "data" / "gm_study.csv"
SPREAD = ROOT / "benches" / "spread.sp"
TWOTONE = ROOT / "benches" / "twotone.sp"
GENERATOR = "python3 -m clarm.study.gm_study"

CANDIDATES = ("pmos", "pmos_half", "nmos", "gilbert")
CORNERS = tuple(budgets.CORNERS)

# Passives of the study cell, and the replica loops' gain and low-pass
COUPLING = "2p"
GATE_BIAS = "20k"
LOOP_GAIN = 1000
LOOP_RESISTOR = "1meg"
LOOP_CAPACITOR = "1n"

# res_xhigh_po_5p73 unit of the kit at tt: R = HEAD + SLOPE L, from ngspice at L = 1.0, 2.1 and 9.5 um
UNIT_WIDTH = 5.73
UNIT_HEAD_OHM = 31.9
UNIT_SLOPE_OHM = 352.6
DEGENERATION_UNITS = 8

# NMOS candidate: the quasi device at the input device's current, its node near 0.3 V, replicas 1:16 or smaller
NMOS_QUASI_CURRENT = 400e-6
NMOS_SOURCE_NODE = 0.3
NMOS_FINGER = 1.0
REPLICA_RATIO = design.REPLICA_RATIO

# Headroom point of the architecture: slow, 1.62 V, -40 C
HEADROOM = ("ss", "high", 1.62, -40.0)

# Verdicts of the study (issue 13): square term, rejection, spread, current
SQUARE_RATIO_MAX = budgets.SQUARE_RATIO_MAX
REJECTION_MIN_DB = 20.0
SPREAD_MAX_DB = budgets.SPREAD_MAX_DB
CURRENT_MAX_MA = budgets.CURRENT_MAX_MA

# Agreement of each path's hand square term with its simulation (design review DR18)
PATH_TOLERANCE = 0.30

# Stage deck: tones, window and the vectors it writes
STAGE_WINDOW = benches.TWOTONE_WINDOW
TONES = benches.RF_HZ
IM2_HZ = TONES[1] - TONES[0]
IM3_HZ = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
INPUT_DBM = budgets.TONE_DBM
CURRENT_VECTORS = ["i(vam_input_p)", "i(vam_input_n)", "i(vam_quasi_p)", "i(vam_quasi_n)"]
GATE_VECTORS = ["v(xdut.gate_p)", "v(xdut.gate_n)"]
FOLLOWER_VECTORS = ["v(xdut.fgate_p)", "v(xdut.fgate_n)"]
NOISE_HZ = (905e6, 925e6)


class StudyError(Exception):
    """A study run that gives no figure, or results that do not read."""


@dataclass(frozen=True)
class Device:
    """A device of the stage drawn as fingers of one width."""

    model: str
    finger_width: float
    length: float
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers


@dataclass(frozen=True)
class Replica:
    """A replica of a device: some of its fingers and their share of its current."""

    device: Device
    share: float


@dataclass(frozen=True)
class Stage:
    """One candidate Gm stage with its bias, currents of one side in A at tt and 27 C."""

    name: str
    quasi_kind: str
    input_cell: dict
    degeneration_ohm: float
    quasi: Device
    follower: Device
    replicas: dict
    currents: Currents
    tail_target: float
    follower_gate: float
    law: str

    @property
    def tail(self):
        """The quad's DC current of one side."""
        if self.quasi_kind == "pmos":
            return self.currents.sink + self.currents.input - self.currents.quasi
        if self.quasi_kind == "nmos":
            return self.currents.input + self.currents.quasi
        return self.currents.input

    @property
    def input_width(self):
        return 2 * self.input_cell["fingers"] * self.input_cell["finger_width"]


# Candidates

def degeneration_cell(ohm, units=DEGENERATION_UNITS):
    """A res_array cell of two resistors of parallel units that gives ohm at tt."""
    length = round((units * ohm - UNIT_HEAD_OHM) / UNIT_SLOPE_OHM, 2)
    return {"primitive": "res_array", "unit_width": UNIT_WIDTH, "unit_length": length, "resistors": 2,
            "units": units, "connection": "parallel"}


def degeneration_ohm(cell):
    """The tt resistance of one resistor of a parallel res_array cell."""
    return (UNIT_HEAD_OHM + UNIT_SLOPE_OHM * cell["unit_length"]) / cell["units"]


def device_of(entry):
    return Device(entry["model"], entry["finger_width"], entry["length"], entry["fingers"])


def pmos_stage(document):
    """The design of the sizing file."""
    cells, devices, replicas = document["cells"], document["devices"], document["replicas"]
    values = document["currents_ua"]
    return Stage("pmos", "pmos", dict(cells["mixer_input_pair"]), document["resistors_ohm"]["degeneration"],
                 device_of(devices["quasi_pair"]), device_of(devices["followers"]),
                 {name: Replica(device_of(entry), entry["share"]) for name, entry in replicas.items()},
                 Currents(*(1e-6 * values[name] for name in ("input", "quasi", "follower", "sink"))),
                 document["bias_v"]["tail_target"], document["bias_v"]["follower_gate"], document["law"])


def half_stage(stage):
    """The quasi_pair_half fault: half the quasi fingers, every bias and replica kept."""
    return replace(stage, name="pmos_half", quasi=replace(stage.quasi, fingers=stage.quasi.fingers // 2))


def nmos_stage(table, stage):
    """Candidate A: an NMOS quasi pair and NMOS followers sized for linear cancellation at tt and 27 C."""
    section, temperature, length = "tt", 27.0, stage.quasi.length
    currents = stage.currents
    g1 = design.INPUT_GM_ID * currents.input
    effective = g1 / (1 + g1 * stage.degeneration_ohm)

    # Size the follower at the pfet follower's gm/ID, drain on VDD and source near 0.3 V
    follower_point = table.at("nfet_01v8", section, temperature, length, gm_id=design.FOLLOWER_GM_ID, vds=1.5)
    follower = Device("sky130_fd_pr__nfet_01v8", NMOS_FINGER, length,
                      math.ceil(currents.follower / follower_point.id_w / NMOS_FINGER))
    gmf = design.FOLLOWER_GM_ID * currents.follower

    # Cancel the linear term, g3 / (1 + g3 / gmf) = g1 / (1 + g1 Rs), at the quasi current
    g3 = effective / (1 - effective / gmf)
    quasi_point = table.at("nfet_01v8", section, temperature, length, gm_id=g3 / NMOS_QUASI_CURRENT,
                           vds=stage.tail_target - NMOS_SOURCE_NODE)
    quasi = Device("sky130_fd_pr__nfet_01v8", NMOS_FINGER, length,
                   round(NMOS_QUASI_CURRENT / quasi_point.id_w / NMOS_FINGER))
    replicas = dict(stage.replicas)
    for name, device in (("quasi", quasi), ("follower", follower)):
        count = max(1, device.fingers // REPLICA_RATIO)
        replicas[name] = Replica(replace(device, fingers=count), count / device.fingers)
    follower_gate = round(NMOS_SOURCE_NODE + follower_point.vgs, 2)
    return replace(stage, name="nmos", quasi_kind="nmos", quasi=quasi, follower=follower, replicas=replicas,
                   currents=Currents(currents.input, NMOS_QUASI_CURRENT, currents.follower, 0.0),
                   follower_gate=follower_gate)


def gilbert_stage(stage, factor):
    """The plain pair at factor times the input width and current, and the degeneration over factor."""
    cell = dict(stage.input_cell)
    cell["fingers"] = round(cell["fingers"] * factor)
    scale = cell["fingers"] / stage.input_cell["fingers"]
    replica = stage.replicas["input"]
    replicas = {"input": Replica(replica.device, replica.share / scale), "switch": stage.replicas["switch"]}
    return replace(stage, name="gilbert", quasi_kind="", input_cell=cell,
                   degeneration_ohm=stage.degeneration_ohm / scale, quasi=None, follower=None, replicas=replicas,
                   currents=Currents(stage.currents.input * scale, 0.0, 0.0, 0.0))


def candidates(table, mixer, document):
    """Every candidate of the study, the plain pair at the design's differential gm at tt."""
    stage = pmos_stage(document)
    positive, negative = budgets.sides(table, mixer, "tt", "typical", 27.0)
    fitted = budgets.response(positive, negative)
    factor = abs(fitted.gm / fitted.gilbert_gm)
    return {"pmos": stage, "pmos_half": half_stage(stage), "nmos": nmos_stage(table, stage),
            "gilbert": gilbert_stage(stage, factor)}


# Netlists

def fingers(name, device, drain, gate, source, body, count=None):
    """Each finger of a kit device its own instance."""
    return [f"X{name}_{index} {drain} {gate} {source} {body} {device.model} W={device.finger_width:g} "
            f"L={device.length:g}" for index in range(device.fingers if count is None else count)]


def supply_source(name, plus, minus, amps, law):
    """A current source of the bias, PTAT in temperature under the PTAT law."""
    if law == "ptat":
        return f"B{name} {plus} {minus} I = {amps:.9g} * (temper + 273.15) / 300.15"
    return f"I{name} {plus} {minus} {amps:.9g}"


def loop(name, output, sense, reference):
    """An amplifier of gain 1000 behind a 1 ms low-pass, driving output until sense sits at reference.

    Clamp the amplifier's output to the rails, as a real one is, since an
    unclamped loop let the operating point settle with a gate at 291 V.
    """
    return [f"B{name}_LOOP {output}_DRIVE VSS V = min(max({LOOP_GAIN} * (v({sense}) - v({reference})), 0), v(VDD))",
            f"R{name}_LOOP {output}_DRIVE {output} {LOOP_RESISTOR}", f"C{name}_LOOP {output} VSS {LOOP_CAPACITOR}"]


def stage_lines(stage, scale, drains, offsets=None):
    """The stage and its bias; drains maps a side to its (input drain, quasi drain) nodes."""
    input_offset = offsets[1] if offsets else 0.0
    law, currents = stage.law, stage.currents.scaled(scale)

    # Input pair, degeneration and RF coupling
    lines = [f"XINPUT {drains['P'][0]} {drains['N'][0]} GATE_P GATE_N SRC_P SRC_N VSS {stage.name}_input",
             f"XDEGENERATION SRC_P VSS SRC_N VSS VSS {stage.name}_degeneration",
             f"CRF_P RF_P GATE_P {COUPLING}", f"CRF_N RF_N GATE_N {COUPLING}",
             f"RGATE_P GATE_P GATE_P_BIAS {GATE_BIAS}", f"RGATE_N GATE_N B1 {GATE_BIAS}",
             f"VINPUT_OFFSET GATE_P_BIAS B1 {input_offset:.6g}", f"VTAIL_TARGET TT VSS {stage.tail_target:g}"]

    # Input replica, its drain held at the tail target
    replica = stage.replicas["input"]
    lines += fingers("REPLICA_INPUT", replica.device, "RD", "B1", "B1_SOURCE", "VSS")
    lines += [f"RREPLICA_INPUT B1_SOURCE VSS {stage.degeneration_ohm / replica.share:.6g}",
              supply_source("REPLICA_INPUT", "VDD", "RD", currents.input * replica.share, law)]
    lines += loop("INPUT", "B1", "RD", "TT")
    if not stage.quasi_kind:
        return lines

    # Quasi devices and followers of the opposite input, sharing node S of their side
    pmos = stage.quasi_kind == "pmos"
    total = currents.quasi + currents.follower
    for side, other in (("P", "N"), ("N", "P")):
        body = f"S_{side}" if pmos else "VSS"
        lines += fingers(f"QUASI_{side}", stage.quasi, drains[side][1], "BQ", f"S_{side}", body)
        lines += fingers(f"FOLLOWER_{side}", stage.follower, "VSS" if pmos else "VDD", f"FGATE_{side}",
                         f"S_{side}", body)
        lines += [f"CFOLLOWER_{side} RF_{other} FGATE_{side} {COUPLING}",
                  f"RFOLLOWER_{side} FGATE_{side} BF {GATE_BIAS}",
                  supply_source(f"NODE_{side}", *(("VDD", f"S_{side}") if pmos else (f"S_{side}", "VSS")),
                                total, law)]

    # Follower and quasi replicas on one node, the quasi gate driven until its drain sits at the tail target
    quasi_replica, follower_replica = stage.replicas["quasi"], stage.replicas["follower"]
    shared = currents.quasi * quasi_replica.share + currents.follower * follower_replica.share
    body = "SR" if pmos else "VSS"
    lines += [f"VFOLLOWER_GATE BF VSS {stage.follower_gate:g}"]
    lines += fingers("REPLICA_FOLLOWER", follower_replica.device, "VSS" if pmos else "VDD", "BF", "SR", body)
    lines += fingers("REPLICA_QUASI", quasi_replica.device, "RQ", "BQ", "SR", body)
    lines += [supply_source("REPLICA_NODE", *(("VDD", "SR") if pmos else ("SR", "VSS")), shared, law),
              supply_source("REPLICA_QUASI", *(("RQ", "VSS") if pmos else ("VDD", "RQ")),
                            currents.quasi * quasi_replica.share, law)]
    lines += loop("QUASI", "BQ", "RQ", "TT")
    return lines


def held_cell(stage, scale):
    """The stage alone as subckt gm_stage, its drains on ports that the deck holds."""
    drains = {"P": ("IN_P", "QD_P"), "N": ("IN_N", "QD_N")}
    lines = [".subckt gm_stage VDD VSS RF_P RF_N IN_P IN_N QD_P QD_N"]
    lines += stage_lines(stage, scale, drains)
    return "\n".join(lines + [".ends gm_stage"]) + "\n"


def mixer_cell(stage, scale, offsets=None):
    """The stage with the quad, loads and baseband capacitors as subckt mixer.

    offsets = (switch, input, load) adds a DC offset in V on the LO_P gates,
    which are one switch of each pair, one in V on the RF_P input gate, and a
    share of the P load in series with it.
    """
    switch_offset, _input, load_share = offsets or (0.0, 0.0, 0.0)
    drains = {"P": ("IN_P", "QD_P"), "N": ("IN_N", "QD_N")}
    currents = stage.currents.scaled(scale)
    lines = [".subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N"]
    lines += stage_lines(stage, scale, drains, offsets)

    # Drains into the tails through ammeters, and the sinks of the PMOS form
    for side in ("P", "N"):
        lines += [f"VINPUT_{side} TAIL_{side} IN_{side} 0"]
        if stage.quasi_kind:
            lines += [f"VQUASI_{side} TAIL_{side} QD_{side} 0"]
        if currents.sink > 0:
            lines += [supply_source(f"SINK_{side}", f"TAIL_{side}", "VSS", currents.sink, stage.law)]

    # Quad, its LO coupling and bias from a diode-connected switch replica on the tail target
    switch = stage.replicas["switch"]
    lines += ["XQUAD LO_NG LO_PG IF_N IF_P TAIL_N TAIL_P VSS mixer_switches",
              f"CLO_P LO_P LO_PG {COUPLING}", f"CLO_N LO_N LO_NG {COUPLING}",
              f"RLO_P LO_PG LO_P_BIAS {GATE_BIAS}", f"RLO_N LO_NG LOB {GATE_BIAS}",
              f"VLO_OFFSET LO_P_BIAS LOB {switch_offset:.6g}"]
    lines += fingers("REPLICA_SWITCH", switch.device, "LOB", "LOB", "TT", "VSS")
    lines += [supply_source("REPLICA_SWITCH", "VDD", "LOB", stage.tail * scale / 2 * switch.share, stage.law)]

    # Loads and baseband capacitors
    load = max(design.LOAD_OHM * load_share, 1e-3)
    lines += ["XLOADS VDD LOAD_P VDD IF_N VSS mixer_loads", f"RLOAD_SHARE LOAD_P IF_P {load:.6g}",
              "XBASEBAND IF_P IF_N VSS VSS mixer_baseband"]
    return "\n".join(lines + [".ends mixer"]) + "\n"


def library(stage, cells, quad):
    """The primitive subcircuits that a study cell of the stage uses."""
    text = render(f"{stage.name}_input", stage.input_cell)
    text += render(f"{stage.name}_degeneration", degeneration_cell(stage.degeneration_ohm))
    if quad:
        text += "".join(render(name, cells[name]) for name in ("mixer_switches", "mixer_loads", "mixer_baseband"))
    return text


def scale_at(law, resistor_corner, temperature, card=False):
    """The 27 C multiplier of the bias currents whose PTAT sources give the law at temperature."""
    factor = current_factor(law, resistor_corner, temperature, card)
    return factor / ((temperature + 273.15) / 300.15) if law == "ptat" else factor


# Decks

def device_name(stage, branch):
    """The ngspice name of one finger of a branch inside XDUT."""
    if branch == "input":
        return f"m.xdut.xinput.xa0_0.msky130_fd_pr__nfet_01v8"
    device = stage.quasi if branch == "quasi" else stage.follower
    kind = device.model.removeprefix("sky130_fd_pr__")
    return f"m.xdut.x{branch}_p_0.msky130_fd_pr__{kind}"


def margin_lines(stage):
    """Control lines that print each branch's VDS above 2 ID / gm and its node S."""
    branches = ["input"] + (["quasi", "follower"] if stage.quasi_kind else [])
    lines = []
    for branch in branches:
        name = device_name(stage, branch)
        lines += [f"let {branch}_margin = abs(@{name}[vds]) - 2 * abs(@{name}[id]) / @{name}[gm]",
                  f'echo "{branch}_margin_v = $&{branch}_margin"']
    if stage.quasi_kind:
        lines += ['echo "node_v = $&v(xdut.s_p)"']
    return lines


STAGE_DECK = """\
* Stage alone, each drain held at the tail target through its own ammeter
VDD vdd 0 {{vdd}}
XDUT vdd 0 rf_p rf_n in_p in_n qd_p qd_n gm_stage
VAM_INPUT_P out_p in_p 0
VAM_INPUT_N out_n in_n 0
VAM_QUASI_P out_p qd_p 0
VAM_QUASI_N out_n qd_n 0
VHOLD_P out_p 0 {tail}
VHOLD_N out_n 0 {tail}
HNOISE_P noise_p 0 VHOLD_P -1
HNOISE_N noise_n 0 VHOLD_N -1

* RF: two tones behind 25 ohm on each side, and a common-mode source for AC
VRFP_920 rfp_920 0 dc 0 ac 0.5 sin(0 10m 920meg)
VRFP_921 rfp_921 rfp_920 dc 0 sin(0 10m 921meg)
VRFP_CM rfp_source rfp_921 dc 0 ac 0
RRFP rfp_source rf_p 25
VRFN_920 rfn_920 0 dc 0 ac 0.5 180 sin(0 -10m 920meg)
VRFN_921 rfn_921 rfn_920 dc 0 sin(0 -10m 921meg)
VRFN_CM rfn_source rfn_921 dc 0 ac 0
RRFN rfn_source rf_n 25

.options klu
.control
set wr_singlescale
set wr_vecnames

* Print the operating point
op
let input_a = i(vam_input_p)
let quasi_a = -i(vam_quasi_p)
let supply = -i(vdd)
echo "input_a = $&input_a"
echo "quasi_a = $&quasi_a"
echo "supply_a = $&supply"
let degeneration = v(xdut.src_p) / input_a
echo "degeneration_ohm = $&degeneration"
{margins}

* Drive differentially, in common mode, then single-ended
ac lin 1 920meg 920meg
let ratio = (i(vhold_n) - i(vhold_p)) / (v(rf_p) - v(rf_n))
let differential_re = real(ratio)
echo "differential_re = $&differential_re"
let differential_im = imag(ratio)
echo "differential_im = $&differential_im"
alter @vrfp_920[acmag] = 0
alter @vrfn_920[acmag] = 0
alter @vrfp_cm[acmag] = 1
alter @vrfn_cm[acmag] = 1
ac lin 1 920meg 920meg
let ratio = -(i(vhold_p) + i(vhold_n)) / (v(rf_p) + v(rf_n))
let common_re = real(ratio)
echo "common_re = $&common_re"
let common_im = imag(ratio)
echo "common_im = $&common_im"
alter @vrfp_cm[acmag] = 0
alter @vrfn_cm[acmag] = 0
alter @vrfp_920[acmag] = 1
ac lin 1 920meg 920meg
let ratio = (i(vhold_n) - i(vhold_p)) / v(rf_p)
let single_re = real(ratio)
echo "single_re = $&single_re"
let single_im = imag(ratio)
echo "single_im = $&single_im"

* Take the differential output noise current at 905 and 925 MHz
* ngspice-45 runs no noise analysis under KLU, so this one analysis takes Sparse
option sparse
noise v(noise_p, noise_n) vrfp_920 lin 2 905meg 925meg
setplot previous
let noise_905 = onoise_spectrum[0]
let noise_925 = onoise_spectrum[1]
echo "noise_905_a = $&noise_905"
echo "noise_925_a = $&noise_925"
option klu

* Run the two-tone transient
tran 20p 1.2u 0 20p
wrdata stage.txt {vectors}
.endc
.end
"""


HEADROOM_DECK = """\
* Stage alone at the headroom point
VDD vdd 0 {{vdd}}
XDUT vdd 0 rf_p rf_n out_p out_n out_p out_n gm_stage
VHOLD_P out_p 0 {tail}
VHOLD_N out_n 0 {tail}
RRFP rf_p 0 25
RRFN rf_n 0 25
.options klu
.control
op
{margins}
.endc
.end
"""


CURRENT_DECK = """\
* Operating point of the mixer cell
VDD vdd 0 {vdd}
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer
RRFP rf_p 0 25
RRFN rf_n 0 25
RLOP lo_p 0 25
RLON lo_n 0 25
.options klu
.control
op
let supply = -i(vdd)
echo "supply_a = $&supply"
echo "tail_v = $&v(xdut.tail_p)"
.endc
.end
"""


def stage_vectors(stage):
    return CURRENT_VECTORS + GATE_VECTORS + (FOLLOWER_VECTORS if stage.quasi_kind else [])


def stage_deck(stage):
    return STAGE_DECK.format(tail=stage.tail_target, margins="\n".join(margin_lines(stage)),
                             vectors=" ".join(stage_vectors(stage)))


# Figures of the stage deck

def signed_square(current, first, second):
    """The square-law coefficient, signed, from the IM2 phasor and the two tones that drive it, in A/V^2.

    For i = c v^2 and v = V1 cos(w1 t + a) + V2 cos(w2 t + b), the
    difference term is c V1 V2 cos((w2 - w1) t + b - a).
    """
    if abs(first) == 0 or abs(second) == 0:
        raise StudyError("a drive tone is missing, so the square term has no scale")
    reference = second * np.conj(first)
    return float(np.real(current * np.conj(reference)) / abs(reference) / (abs(first) * abs(second)))


def stage_waveform_figures(folder, stage):
    """IIP3, the common-mode IM2 current and each path's square term of side P from stage.txt."""
    start, stop = STAGE_WINDOW
    names = stage_vectors(stage)
    data = read_wrdata(Path(folder) / "stage.txt", names)

    def spectrum(values, frequencies):
        return phasors(uniform(data["time"], values, start, stop), STEP, frequencies)

    # Drawn currents of each side and path: the input device's, the quasi drain's
    input_p, input_n = data["i(vam_input_p)"], data["i(vam_input_n)"]
    quasi_p, quasi_n = data["i(vam_quasi_p)"], data["i(vam_quasi_n)"]
    drawn_p, drawn_n = input_p + quasi_p, input_n + quasi_n

    # Stage IIP3 from the differential current, the lower of the two pairs
    frequencies = [*TONES, *IM3_HZ]
    tones = np.abs(spectrum(drawn_p - drawn_n, frequencies))
    if min(tones[:2]) <= 0:
        raise StudyError(f"{folder}: a fundamental of the differential current is missing")
    iip3 = min(INPUT_DBM + 20 * math.log10(tones[index] / tones[2 + index]) / 2 for index in (0, 1))

    # Common-mode IM2 current, and each path's square term against its own drive
    common = abs(spectrum((drawn_p + drawn_n) / 2, [IM2_HZ])[0])
    gates = spectrum(data["v(xdut.gate_p)"] - data["v(xdut.gate_n)"], TONES)
    figures = {"iip3_dbm": iip3, "cm_im2_a": common,
               "input_square": signed_square(spectrum(input_p, [IM2_HZ])[0], *gates)}
    if stage.quasi_kind:
        followers = spectrum(data["v(xdut.fgate_n)"] - data["v(xdut.fgate_p)"], TONES)
        figures["quasi_square"] = signed_square(spectrum(quasi_p, [IM2_HZ])[0], *followers)
    return figures


def stage_figures(output, folder, stage):
    """Every figure of one stage deck."""
    names = ["input_a", "quasi_a", "supply_a", "degeneration_ohm", "differential_re", "differential_im",
             "common_re", "common_im", "single_re", "single_im", "noise_905_a", "noise_925_a"]
    printed = figures_of(output, names)
    differential = complex(printed["differential_re"], printed["differential_im"])
    common = complex(printed["common_re"], printed["common_im"])
    single = complex(printed["single_re"], printed["single_im"])
    if abs(differential) == 0:
        raise StudyError(f"{folder}: no differential transconductance")
    figures = {"input_ua": 1e6 * printed["input_a"], "quasi_ua": 1e6 * printed["quasi_a"],
               "degeneration_ohm": printed["degeneration_ohm"],
               "gm_differential_ms": 1e3 * abs(differential), "gm_single_ms": 1e3 * abs(single),
               "rejection_db": rejection_db(differential, common),
               "noise_905_pa": 1e12 * printed["noise_905_a"], "noise_925_pa": 1e12 * printed["noise_925_a"]}
    figures.update(waveform_figures(folder, stage))
    return figures


def waveform_figures(folder, stage):
    """The figures of stage.txt; a missing, short or garbled waveform fails."""
    try:
        return stage_waveform_figures(folder, stage)
    except MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None


def rejection_db(differential, common):
    """Linear common-mode rejection: differential over common-mode transconductance, in dB."""
    if abs(common) == 0:
        return math.inf
    return 20 * math.log10(abs(differential) / abs(common))


def headroom_figures(output, stage):
    """Each branch's margin, and the room that the node S leaves its ideal source."""
    branches = ["input"] + (["quasi", "follower"] if stage.quasi_kind else [])
    printed = figures_of(output, [f"{branch}_margin_v" for branch in branches] +
                         (["node_v"] if stage.quasi_kind else []))
    figures = {f"headroom_{branch}_v": printed[f"{branch}_margin_v"] for branch in branches}
    if stage.quasi_kind:
        supply = HEADROOM[2]
        figures["headroom_node_v"] = supply - printed["node_v"] if stage.quasi_kind == "pmos" else printed["node_v"]
    return figures


# Runs

def post_script(bench, folder):
    """Run a bench's post script as signoff runs it; return its figures as printed."""
    result = subprocess.run([sys.executable, "-m", "clarm.measure", bench, str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"clarm.measure {bench} failed in {folder}: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_text(path):
    """A bench deck without its title line, to follow the study's header and cell."""
    return Path(path).read_text().split("\n", 1)[1]


def run_stage(folder, stage, corner):
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    header = model_header(section, resistor_corner, supply, temperature)
    scale = scale_at(stage.law, resistor_corner, temperature)
    deck = header + library(stage, None, False) + held_cell(stage, scale) + stage_deck(stage)
    output, core = run_deck(folder, deck)
    figures = stage_figures(output, folder, stage)
    figures["stage_core_seconds"] = core
    return figures


def run_headroom(folder, stage):
    section, resistor_corner, supply, temperature = HEADROOM
    header = model_header(section, resistor_corner, supply, temperature)
    scale = scale_at(stage.law, resistor_corner, temperature)
    deck = header + library(stage, None, False) + held_cell(stage, scale)
    deck += HEADROOM_DECK.format(tail=stage.tail_target, margins="\n".join(margin_lines(stage)))
    output, _core = run_deck(folder, deck)
    return headroom_figures(output, stage)


def run_spread(folder, stage, corner, cells):
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    header = model_header(section, resistor_corner, supply, temperature)
    scale = scale_at(stage.law, resistor_corner, 27.0)
    deck = header + library(stage, cells, True) + mixer_cell(stage, scale) + bench_text(SPREAD)
    _output, core = run_deck(folder, deck)
    found = post_script("spread", folder)
    gains = {key: value for key, value in found.items() if key.startswith("gain_") and key != "gain_spread_db"}
    if len(gains) != 9 or "gain_spread_db" not in found:
        raise StudyError(f"{folder}: the spread script printed {len(gains)} gains, expected 9 and the spread")
    return {**gains, "gain_spread_db": found["gain_spread_db"], "gain_least_db": min(gains.values()),
            "spread_core_seconds": core}


def run_twotone(folder, stage, corner, cells):
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    header = model_header(section, resistor_corner, supply, temperature)
    scale = scale_at(stage.law, resistor_corner, temperature)
    cell = mixer_cell(stage, scale, budgets.FIXED_OFFSETS)
    _output, core = run_deck(folder, header + library(stage, cells, True) + cell + bench_text(TWOTONE))
    found = post_script("twotone", folder)
    names = ("gain_db", "iip3_dbm", "iip2_dbm", "iip2_floor_limited")
    if any(name not in found for name in names):
        raise StudyError(f"{folder}: the two-tone script printed no {', '.join(n for n in names if n not in found)}")
    return {"offsets_gain_db": found["gain_db"], "offsets_iip3_dbm": found["iip3_dbm"],
            "offsets_iip2_dbm": found["iip2_dbm"], "offsets_iip2_floor_limited": found["iip2_floor_limited"],
            "twotone_core_seconds": core}


def bias_core_ma(stage, scale):
    """The bias core and the mirror references of the hand analysis that the study cell leaves out, in mA."""
    currents = stage.currents.scaled(scale)
    references = 0.0
    if stage.quasi_kind:
        references = (currents.sink + currents.quasi + currents.follower) / design.MIRROR_RATIO
    return 1e3 * (4 * design.BIAS_CURRENT * scale + references)


def run_current(folder, stage, cells, card):
    section, resistor_corner, supply, temperature = budgets.CORNERS["ss_hot_low"]
    header = model_header(section, resistor_corner, supply, temperature)
    scale = scale_at(stage.law, resistor_corner, temperature, card)
    output, _core = run_deck(folder, header + library(stage, cells, True) + mixer_cell(stage, scale) +
                             CURRENT_DECK.format(vdd=supply))
    printed = figures_of(output, ["supply_a", "tail_v"])
    factor = current_factor(stage.law, resistor_corner, temperature, card)
    key = "card" if card else "signoff"
    return {f"current_{key}_ma": 1e3 * printed["supply_a"] + bias_core_ma(stage, factor)}


def jobs_of(stages, runs, cells):
    """Every run of the study as (candidate, corner, callable)."""
    jobs = []
    for name, stage in stages.items():
        for corner in CORNERS:
            folder = Path(runs) / name / corner
            jobs.append((name, corner, "stage", lambda f=folder / "stage", s=stage, c=corner: run_stage(f, s, c)))
            jobs.append((name, corner, "twotone",
                         lambda f=folder / "twotone", s=stage, c=corner: run_twotone(f, s, c, cells)))
            if name != "pmos_half":
                jobs.append((name, corner, "spread",
                             lambda f=folder / "spread", s=stage, c=corner: run_spread(f, s, c, cells)))
        jobs.append((name, "ss_cold_low", "headroom",
                     lambda f=Path(runs) / name / "headroom", s=stage: run_headroom(f, s)))
        for card in (False, True):
            jobs.append((name, "ss_hot_low", "current",
                         lambda f=Path(runs) / name / f"current_{int(card)}", s=stage, k=card: run_current(f, s, cells, k)))
    return jobs


# Hand square terms of each path

def drawn_design(document):
    """The hand model's design of the sizing file, at the widths that its devices draw."""
    cells, devices, resistors = document["cells"], document["devices"], document["resistors_ohm"]
    pair, loads = cells["mixer_input_pair"], cells["mixer_loads"]
    quasi, followers = devices["quasi_pair"], devices["followers"]
    values = document["currents_ua"]
    sizes = Sizes(2 * pair["fingers"] * pair["finger_width"], pair["length"],
                  quasi["fingers"] * quasi["finger_width"], quasi["length"],
                  followers["fingers"] * followers["finger_width"], followers["length"], resistors["degeneration"])
    currents = Currents(*(1e-6 * values[name] for name in ("input", "quasi", "follower", "sink")))
    switches = cells["mixer_switches"]
    return budgets.Design(design.INPUT_DEVICE, design.QUASI_DEVICE, sizes, currents, resistors["load"],
                          document["widths_um"]["switch"], switches["length"],
                          loads["unit_width"] * loads["unit_length"], loads["units"], 1e-6 * values["bias_branch"],
                          design.bias_block_ratio(currents), document["law"], document["bias_v"]["tail_target"],
                          document["bias_v"]["follower_gate"])


def hand_paths(table, mixer, corner):
    """The hand model's square term of each path of side P against the differential input, in A/V^2."""
    section, resistor_corner, supply, temperature = budgets.CORNERS[corner]
    positive, _negative = budgets.sides(table, mixer, section, resistor_corner, temperature, supply=supply)
    input_path = fit(lambda v: positive.input_current(positive.input_bias + v / 2), 4)[2]
    quasi_path = fit(lambda v: -positive.quasi_current(positive.follower_bias - v / 2), 4)[2]
    return {"input_square": input_path, "quasi_square": quasi_path}


def path_disagreements(hand, found):
    """Where a path's hand square term leaves its simulation by more than 30 % or takes the other sign."""
    lines = []
    for key in ("input_square", "quasi_square"):
        if (hand[key] > 0) != (found[key] > 0) or found[key] == 0:
            lines.append(f"{key}: hand {hand[key]:.4g}, simulation {found[key]:.4g} A/V^2, of opposite sign")
            continue
        share = abs(hand[key] - found[key]) / abs(found[key])
        if share > PATH_TOLERANCE:
            lines.append(f"{key}: hand {hand[key]:.4g}, simulation {found[key]:.4g} A/V^2, {100 * share:.1f} % apart")
    return lines


# Results file

def write_results(path, results, hands):
    """Write every figure by candidate and corner, the hand's beside the pmos paths."""
    lines = [f"# Written by {GENERATOR}; do not edit.",
             f"# sizing {SIZING.relative_to(ROOT)} sha256 {digest(SIZING)}",
             "candidate,corner,figure,hand,simulation"]
    for (name, corner), figures in sorted(results.items()):
        for figure, value in sorted(figures.items()):
            hand = hands.get(corner, {}).get(figure) if name == "pmos" else None
            lines.append(f"{name},{corner},{figure},{'' if hand is None else f'{hand:.6g}'},{value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path=RESULTS, sizing_path=SIZING):
    """The committed results by (candidate, corner, figure) as (hand, simulation).

    Refuses a missing or garbled file, and one written for another sizing file.
    """
    shown, lines = results_lines(path, "sizing", digest(sizing_path), "candidate,corner,figure,hand,simulation",
                                 "make gm-study", StudyError)
    found = {}
    for number, line in lines:
        fields = line.split(",")
        try:
            if len(fields) != 5:
                raise ValueError
            hand = float(fields[3]) if fields[3] else None
            value = float(fields[4])
        except ValueError:
            raise StudyError(f"{shown} line {number}: unparsed line {line!r}") from None
        if math.isnan(value) or (hand is not None and not math.isfinite(hand)):
            raise StudyError(f"{shown} line {number}: value not a number")
        found[(fields[0], fields[1], fields[2])] = (hand, value)
    return found


# Tables

def value(found, name, corner, figure):
    entry = found.get((name, corner, figure))
    if entry is None:
        raise StudyError(f"no figure {figure} of {name} at {corner} in the results")
    return entry[1]


def square_ratio(found, name, corner):
    """The candidate's common-mode IM2 current over the plain pair's at a corner."""
    return value(found, name, corner, "cm_im2_a") / value(found, "gilbert", corner, "cm_im2_a")


def verdicts(found, name):
    """Each decision row of the study for one candidate: (label, figure, bound, met)."""
    rows = []
    for corner in CORNERS:
        ratio = square_ratio(found, name, corner)
        rows.append((f"common-mode IM2 over the plain pair's, {corner}", ratio, SQUARE_RATIO_MAX,
                     ratio <= SQUARE_RATIO_MAX))
        rejection = value(found, name, corner, "rejection_db")
        rows.append((f"linear common-mode rejection, {corner}", rejection, REJECTION_MIN_DB,
                     rejection >= REJECTION_MIN_DB))
        if (name, corner, "gain_spread_db") in found:
            spread = value(found, name, corner, "gain_spread_db")
            rows.append((f"gain spread, {corner}", spread, SPREAD_MAX_DB, spread <= SPREAD_MAX_DB))
    for key in ("signoff", "card"):
        current = value(found, name, "ss_hot_low", f"current_{key}_ma")
        rows.append((f"whole mixer current, ss_hot_low, {key}", current, CURRENT_MAX_MA, current <= CURRENT_MAX_MA))
    return rows


def stage_table(found, names):
    rows = [("linear common-mode rejection at 920 MHz", "rejection_db", "dB", "{:.1f}"),
            ("common-mode IM2 current at 1 MHz", "cm_im2_a", "nA", "{:.2f}"),
            ("differential transconductance", "gm_differential_ms", "mS", "{:.3f}"),
            ("single-ended transconductance", "gm_single_ms", "mS", "{:.3f}"),
            ("IIP3 of the stage", "iip3_dbm", "dBm", "{:.2f}"),
            ("output noise current at 905 MHz", "noise_905_pa", "pA/rtHz", "{:.2f}"),
            ("output noise current at 925 MHz", "noise_925_pa", "pA/rtHz", "{:.2f}")]
    lines = ["| Figure | Candidate | " + " | ".join(CORNERS) + " |", "| --- | --- |" + " --- |" * len(CORNERS)]
    for label, figure, unit, form in rows:
        for name in names:
            cells = []
            for corner in CORNERS:
                number = value(found, name, corner, figure) * (1e9 if unit == "nA" else 1)
                cells.append(form.format(number) + f" {unit}")
            lines.append(f"| {label} | {name} | " + " | ".join(cells) + " |")
    for name in names:
        cells = [f"{square_ratio(found, name, corner):.3f}" for corner in CORNERS]
        lines.append(f"| common-mode IM2 over the plain pair's | {name} | " + " | ".join(cells) + " |")
    return lines


def mixer_table(found, names):
    lines = ["| Candidate | Corner | Least gain | Gain spread | Gain, offsets | IIP3, offsets | IIP2, fixed offsets |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for name in names:
        for corner in CORNERS:
            least = (f"{value(found, name, corner, 'gain_least_db'):.2f} dB"
                     if (name, corner, "gain_least_db") in found else "not run")
            spread = (f"{value(found, name, corner, 'gain_spread_db'):.2f} dB"
                      if (name, corner, "gain_spread_db") in found else "not run")
            bound = "at least " if value(found, name, corner, "offsets_iip2_floor_limited") else ""
            lines.append(f"| {name} | {corner} | {least} | {spread} | "
                         f"{value(found, name, corner, 'offsets_gain_db'):.2f} dB | "
                         f"{value(found, name, corner, 'offsets_iip3_dbm'):.2f} dBm | "
                         f"{bound}{value(found, name, corner, 'offsets_iip2_dbm'):.2f} dBm |")
    return lines


def grid_table(found, names):
    labels = [benches.point_label(supply, temperature) for temperature in benches.TEMPERATURES
              for supply in benches.SUPPLIES]
    lines = ["| Candidate | Corner | " + " | ".join(labels) + " |", "| --- | --- |" + " --- |" * len(labels)]
    for name in names:
        for corner in CORNERS:
            if (name, corner, "gain_spread_db") not in found:
                continue
            cells = [f"{value(found, name, corner, f'gain_{label}_db'):.2f}" for label in labels]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
    return lines


def budget_table(found, names):
    lines = ["| Candidate | Input current, tt | Quasi current, tt | Mixer current, ss_hot_low, sign-off | "
             "By the card | Least margin at ss, 1.62 V, -40 C | Room for the node's source |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for name in names:
        margins = {figure: entry[1] for (candidate, _corner, figure), entry in found.items()
                   if candidate == name and figure.startswith("headroom_") and figure != "headroom_node_v"}
        least = min(margins, key=margins.get)
        node = found.get((name, "ss_cold_low", "headroom_node_v"))
        lines.append(f"| {name} | {value(found, name, 'tt', 'input_ua'):.1f} uA | "
                     f"{value(found, name, 'tt', 'quasi_ua'):.1f} uA | "
                     f"{value(found, name, 'ss_hot_low', 'current_signoff_ma'):.3f} mA | "
                     f"{value(found, name, 'ss_hot_low', 'current_card_ma'):.3f} mA | "
                     f"{margins[least]:.3f} V ({least.removeprefix('headroom_').removesuffix('_v')}) | "
                     + (f"{node[1]:.3f} V |" if node else "none |"))
    return lines


def path_table(found):
    lines = ["| Corner | Input path, hand | Input path, simulation | Quasi path, hand | Quasi path, simulation | Net, simulation |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        cells = []
        for figure in ("input_square", "quasi_square"):
            hand, simulated = found[("pmos", corner, figure)]
            cells += [f"{1e3 * hand:.3f} mA/V2", f"{1e3 * simulated:.3f} mA/V2"]
        net = found[("pmos", corner, "input_square")][1] + found[("pmos", corner, "quasi_square")][1]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {1e3 * net:.3f} mA/V2 |")
    return lines


def report(found):
    """Every table of the study, and the verdicts."""
    names = list(CANDIDATES)
    lines = ["Stage alone, drains held at the tail target:", *stage_table(found, names), "",
             "Mixer cell, the stage with the quad and loads:", *mixer_table(found, names), "",
             "Gain over the grid, dB:", *grid_table(found, names), "",
             "Currents and headroom:", *budget_table(found, names), "",
             "Square term of each path of the pmos stage, side P:", *path_table(found), ""]
    for name in names:
        for label, figure, bound, met in verdicts(found, name):
            lines.append(f"{name}: {label} {figure:.3f} against {bound:g}: {'met' if met else 'MISSED'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Gm-stage study of the mixer on the schematic.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--runs", default="build/gm_study")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    parser.add_argument("--hand-only", action="store_true",
                        help="keep the simulation column of --out and write the hand column anew")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        table = DeviceTable.load(args.table)
        document = sizing.read_yaml(SIZING, "sizing file")
        if args.hand_only:
            # Take the simulation column as the last run wrote it
            results = {}
            for (name, corner, figure), (_hand, number) in read_results(args.out).items():
                results.setdefault((name, corner), {})[figure] = number
        else:
            cells = sizing.load(SIZING)
            stages = candidates(table, table_design(table), document)
            jobs = jobs_of(stages, args.runs, cells)

            # Run every deck side by side, one thread a run
            print(f"clarm.study.gm_study: {len(jobs)} runs on {args.workers} workers", flush=True)
            results = {}
            with ThreadPoolExecutor(max_workers=args.workers) as pool:
                futures = [(name, corner, kind, pool.submit(job)) for name, corner, kind, job in jobs]
                for done, (name, corner, kind, future) in enumerate(futures, start=1):
                    results.setdefault((name, corner), {}).update(future.result())
                    print(f"[{done}/{len(jobs)}] {name} {corner} {kind}: done", flush=True)
        mixer = drawn_design(document)
        hands = {corner: hand_paths(table, mixer, corner) for corner in CORNERS}
        write_results(args.out, results, hands)
        found = read_results(args.out)
        for line in report(found):
            print(line)
        for corner in CORNERS:
            hand = {key: found[("pmos", corner, key)][0] for key in ("input_square", "quasi_square")}
            simulated = {key: found[("pmos", corner, key)][1] for key in ("input_square", "quasi_square")}
            for line in path_disagreements(hand, simulated):
                print(f"{corner}: {line}")
    except (DeviceError, CheckError, StudyError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"clarm.study.gm_study: wrote {args.out} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
