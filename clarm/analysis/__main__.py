"""Hand analysis: size the mixer and the bias, print the budgets, write the sizing files.

    python3 -m clarm.analysis [--table clarm/analysis/data/devices.csv]

The analysis sizes the mixer at tt and 27 C from the device table, follows
the bias law to every corner, and writes sizing/mixer.yaml,
sizing/bias.yaml, doc/design_notes/mixer.md and doc/design_notes/bias.md.
It prints each budget with its margin, lists the budgets that miss their
row, and exits with 1 on a missing or garbled table.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from clarm import results
from clarm.analysis import budgets, design, equations
from clarm.analysis.curves import Curve
from clarm.analysis.design import table_design
from clarm.analysis.devices import DeviceError, DeviceTable
from clarm.analysis.law import current_factor, ptat_resistor
from clarm.analysis.stage import NoRoot
from clarm.analysis.writer import mixer_sizing_text, write_all

TABLE = Path("clarm/analysis/data/devices.csv")
GENERATOR = "python3 -m clarm.analysis"

# VEB of one 3.40 um PNP unit at 10 uA, tt models, from the kit test of tests/test_kit.py
VEB = {-40.0: 0.8512, 27.0: 0.7403, 125.0: 0.5655}

# Charge of the electron, C
CHARGE = 1.602176634e-19


@dataclass(frozen=True)
class Budget:
    """One budget against its row: the figure, the limit and the margin, positive when met."""

    name: str
    value: float
    unit: str
    minimum: float = None
    maximum: float = None

    @property
    def margin(self):
        if self.minimum is not None:
            return self.value - self.minimum
        return self.maximum - self.value

    @property
    def met(self):
        return self.margin >= 0

    def limit(self):
        return f"at least {self.minimum:g}" if self.minimum is not None else f"at most {self.maximum:g}"

    def row(self):
        verdict = "met" if self.met else "MISSED"
        return f"| {self.name} | {self.value:.3f} {self.unit} | {self.limit()} {self.unit} | {self.margin:+.3f} | {verdict} |"


def check_table(table):
    """Budgets of the gain grid: the least gain and the spread at each section."""
    found = []
    grid = budgets.gain_grid(table, table_design(table))
    for section, points in grid.items():
        found.append(Budget(f"least gain, {section}, hand model", min(point.gain_db for point in points), "dB",
                            minimum=budgets.GAIN_MIN_DB))
        found.append(Budget(f"gain spread, {section}", budgets.spread_db(points), "dB",
                            maximum=budgets.SPREAD_MAX_DB))

        # Hold the Gm stage's common-mode square term to a quarter of a plain Gilbert's (DR13)
        found.append(Budget(f"common-mode square term over a plain Gilbert's, {section}",
                            max(abs(point.square_ratio) for point in points), "",
                            maximum=budgets.SQUARE_RATIO_MAX))
    return grid, found


def schematic_budgets(mixer):
    """Budgets from the committed schematic run of this design; return (figures, budgets, reason)."""
    # Hold the results to the sizing file that this analysis writes, not to the one on disk
    try:
        found = results.read_schematic(sizing_text=mixer_sizing_text(mixer))
    except results.CheckError as error:
        return None, [], str(error)
    budgets_found = []
    for corner in budgets.CORNERS:
        budgets_found += [
            Budget(f"conversion gain, {corner}, schematic", found[(corner, "gain_db")][1], "dB",
                   minimum=budgets.GAIN_MIN_DB),
            Budget(f"IIP3, {corner}, schematic", found[(corner, "iip3_dbm")][1], "dBm", minimum=budgets.IIP3_MIN_DBM),
            Budget(f"IIP2 with fixed offsets, {corner}, schematic", found[(corner, "iip2_offsets_dbm")][1], "dBm",
                   minimum=budgets.IIP2_MIN_DBM)]
    budgets_found.append(Budget("supply current, ss_hot_low, schematic, bias included",
                                found[("ss_hot_low", "supply_ma")][1], "mA", maximum=budgets.CURRENT_MAX_MA))
    core = found[("tt", "core_seconds")][1]
    count = int(found[("all", "instances")][1])
    budgets_found += [Budget("core time of one schematic two-tone run at 40 ps, tt", core, "s",
                             maximum=budgets.CORE_BUDGET_S),
                      Budget("instances of the mixer, fingers and dummies, bias included", count, "",
                             maximum=budgets.INSTANCE_BUDGET)]
    return {"results": found, "core_seconds": core, "instances": count}, budgets_found, ""


def mixer_budgets(table):
    """Every budget of the mixer, with the figures behind them."""
    mixer = table_design(table)
    grid, found = check_table(table)
    figures = {"grid": grid}

    # Supply current at the corners, in sign-off and by the card
    currents = {}
    for corner, (section, resistor, _supply, temperature) in budgets.CORNERS.items():
        for card in (False, True):
            factor = current_factor(mixer.law, resistor, temperature, card)
            currents[(corner, card)] = budgets.supply_current_ma(mixer, factor)
    figures["currents"] = currents
    found.append(Budget("supply current, ss_hot_low, sign-off", currents[("ss_hot_low", False)], "mA",
                        maximum=budgets.CURRENT_MAX_MA))
    found.append(Budget("supply current, ss_hot_low, by the card", currents[("ss_hot_low", True)], "mA",
                        maximum=budgets.CURRENT_MAX_MA))

    # Take the law's highest current too: low resistance at 125 C by the card (second review case 4)
    highest = budgets.supply_current_ma(mixer, current_factor(mixer.law, "low", 125.0, True))
    figures["highest_current"] = highest
    found.append(Budget("supply current, low resistance, 125 C, by the card", highest, "mA",
                        maximum=budgets.CURRENT_MAX_MA))

    # IIP3 at the corners
    iip3 = {}
    for corner, (section, _resistor, _supply, temperature) in budgets.CORNERS.items():
        iip3[corner] = budgets.corner_point(table, mixer, section, temperature).iip3_dbm
        found.append(Budget(f"IIP3, {corner}", iip3[corner], "dBm", minimum=budgets.IIP3_MIN_DBM))
    figures["iip3"] = iip3

    # IIP2 of 40 mismatch samples, clean and with half the quasi width
    iip2 = {}
    for corner in budgets.CORNERS:
        for scale in (1.0, 0.5):
            iip2[(corner, scale)] = min(budgets.iip2_samples(table, mixer, corner, quasi_scale=scale))
        found.append(Budget(f"IIP2 worst of {budgets.SAMPLES}, {corner}", iip2[(corner, 1.0)], "dBm",
                            minimum=budgets.IIP2_MIN_DBM))
    figures["iip2"] = iip2

    # Margin above saturation of every device at every grid point (design review DR20)
    least = budgets.least_margins(table, mixer)
    figures["margins"] = least
    for branch, (margin, section, temperature, supply) in least.items():
        found.append(Budget(f"saturation margin, {branch}, least at {section} {temperature:g} C {supply:g} V",
                            margin, "V", minimum=budgets.SATURATION_MARGIN))

    # IIP2 with the fixed offsets of the feasibility runs, for the comparison with the schematic
    figures["iip2_fixed"] = {corner: budgets.iip2_fixed(table, mixer, corner) for corner in budgets.CORNERS}

    # Hold the budgets to the schematic run of the same design, its core time and its instance count
    figures["schematic"], schematic_found, figures["schematic_missing"] = schematic_budgets(mixer)
    found += schematic_found
    if figures["schematic_missing"]:
        found.append(Budget("schematic run of this sizing file", 0, "runs", minimum=1))
    return mixer, figures, found


def bias_budgets(table, mixer):
    """Budgets of the bias block: headroom of the core, amplifier input range and supply current."""
    found = []
    resistor = ptat_resistor(design.BIAS_CURRENT)
    # Take the drawn 16 um by 2 um source at its W/L on the table's longest curve, 1 um
    pfet = Curve.of(table, "pfet_01v8", "ss", -40.0, 1.0)
    source_width = 8.0
    vsg = pfet.vgs_at(design.BIAS_CURRENT * current_factor(mixer.law, "high", -40.0) / source_width)
    saturation = 2 / pfet.gm_id(vsg)

    # Add the lift, twice delta-VBE, that the sources carry above E1
    lift = {temperature: 2 * equations.BOLTZMANN * (temperature + 273.15) / CHARGE * math.log(8)
            for temperature in VEB}
    core = 1.62 - (VEB[-40.0] + lift[-40.0] + 2 * saturation)
    found.append(Budget("headroom, lifted emitter under two pfet sources, 1.62 V, -40 C, ss", core, "V", minimum=0.0))
    ratio = mixer.bias_block_ratio
    for card in (False, True):
        factor = current_factor(mixer.law, "high", 125.0, card)
        name = "by the card" if card else "sign-off"
        found.append(Budget(f"bias supply current, ss_hot_low, {name}", 1e6 * design.BIAS_CURRENT * ratio * factor,
                            "uA", maximum=500.0))
    return {"resistor": resistor, "source_vsg": vsg, "source_saturation": saturation,
            "input_low": VEB[125.0] + lift[125.0], "input_high": VEB[-40.0] + lift[-40.0], "lift": lift[-40.0]}, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the mixer and the bias and print their budgets.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", default=".")
    args = parser.parse_args(argv)
    try:
        table = DeviceTable.load(args.table)
        print(f"clarm.analysis: table {args.table}", flush=True)
        mixer, figures, found = mixer_budgets(table)
        bias_figures, bias_found = bias_budgets(table, mixer)
    except (DeviceError, NoRoot) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_all(Path(args.out), mixer, figures, found, bias_figures, bias_found)
    for budget in found + bias_found:
        print(budget.row(), flush=True)
    missed = [budget.name for budget in found + bias_found if not budget.met]
    print(f"clarm.analysis: {len(found) + len(bias_found)} budgets, {len(missed)} missed", flush=True)
    for name in missed:
        print(f"missed: {name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
