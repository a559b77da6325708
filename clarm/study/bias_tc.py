"""Resistor temperature-coefficient study of the bias block.

    python3 -m clarm.study.bias_tc [--runs build/bias_tc] [--workers N]

The bias block's branch current is delta-VBE over a res_xhigh_po resistor.
The kit writes that resistor's body as a voltage-dependent resistance, and
ngspice then drops the body's tc1 and tc2, so in simulation the resistor is
flat over temperature. Sign-off judges the kit's model as it is. This study
repeats the bias's benches on the extracted netlist with each res_xhigh_po
replaced by a plain resistor that carries the card's coefficients, outside
CI.

Netlist. The command runs `signoff extract signoff/bias.toml bias`, which
writes build/extracted/bias.spice, the capacitance-only extraction that
sign-off judges, and keeps the extraction's logs in RUNS/extract so that
signoff's own report folder stays as it is. The layout must be built first
(make netlists layouts). If the extraction fails, the command stops with
one line.

How the kit computes the resistor. models_resistors.spice draws each
instance as two heads and a body in series. Each head is
188.2 / (weff + 1.41) ohm times sw_poly_head_res, a plain resistor with
its own small coefficients (model reshead). The body is
sw_sky130_fd_pr__res_xhigh_po_rs times leff / weff, with leff = l - 0.0592
and weff = w - 0.056 + 2 sw_polycd in um, scaled by a voltage term and a
substrate term. Its model resbody carries tc1 = -1.47e-3 - 5e-7 rs and
tc2 = 2.7e-6 about tnom 25 C, which ngspice drops. The res corner files set
rs to 2000 ohm, 2300 ohm at high and 1700 ohm at low, and the head factor
to 1, 1.125 and 0.875.

How the study replaces it. Every line `X<name> A B SUB
sky130_fd_pr__res_xhigh_po_<W> l=<L> [mult=<M>]` becomes
`RX<name> A B <R27> tc1=<TC1> tc2=<TC2>`, and every other line stays as it
is. The third terminal, the substrate, is dropped with the two parasitic
capacitors that the kit hangs on it, since the plain resistor has no third
terminal. A res_xhigh_po line of another form stops the command with one
line.

R27 is the kit model's own resistance for that instance at 27 C and the
point's device and res corner. A tiny ngspice run with the point's model
header at 27 C puts 1 mV across one instance of each distinct model and
parameters, substrate and far end at 0 V, and divides. In the block each
unit carries 20 mV to 40 mV with its substrate 0.5 V to 0.85 V below its
ends, where the kit's voltage and substrate terms lower it by under 0.05 %,
and the plain resistor leaves them out. The same run evaluates the card's tc1, tc2
and tnom as the kit's models file writes them, at that res corner.

ngspice takes a plain resistor's coefficients about 27 C, and the card
gives them about 25 C. The study restates them about 27 C exactly, with
d = 27 - tnom and f = 1 + tc1 d + tc2 d^2:

    TC1 = (tc1 + 2 tc2 d) / f        TC2 = tc2 / f

so the plain resistor follows the card's curve through R27. At typical
resistance TC1 is -2.4714e-3 and TC2 2.7134e-6 per K^2, which puts the
resistor at 1.178 times R27 at -40 C and 0.784 times at 125 C. The heads,
about 2 % of a 5.73 um by 7.65 um unit, take the body's coefficients in
place of their own, which puts the plain resistor about 0.3 % above the
card's whole unit at -40 C and 0.1 % below at 125 C.

Points. The three corners of signoff/bias.limits.toml and the two points
of the bias's current budget at the card's extremes of resistance:

| Point | Devices | Resistors and capacitors | Supply | Temperature |
| --- | --- | --- | --- | --- |
| tt | tt | typical | 1.8 V | 27 C |
| ss_hot_low | ss | high | 1.62 V | 125 C |
| ff_cold_high | ff | low | 1.98 V | -40 C |
| low_res_hot | tt | low | 1.98 V | 125 C |
| high_res_cold | ss | high | 1.62 V | -40 C |

Benches. At every point the real dc bench (benches/bias_dc.sp, figures
dvbe_ratio, line_reg_pct and idd_ua) and the real startup bench
(benches/bias_startup.sp) with the supply ramps of 1 us and 100 us
(settle_us) run on both netlists: kit, the extracted netlist as it is, and
card, the same netlist with the plain resistors. At the three corners the
kit side is the run that signoff makes, with the same header, netlist and
deck. branch_ua is the current of IB_SWITCH at the point's own supply,
which is one branch current, as the dc bench's post script prints it. Both
sides are held to the rows dvbe_ratio, line_regulation, supply_current and
startup of signoff/bias.limits.toml.

Each run has its own folder under --runs with a .spiceinit that pins
ngspice to one thread, and its figures come from the bench's post script.
The command writes clarm/analysis/data/bias_tc.csv, tied to the extracted
netlist's text by its SHA-256, prints the table with a MISSED line for each
figure outside its row, and ends with its wall time. A run that fails or
prints no figure stops the command with exit 1.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clarm.results import CheckError, netlist_figures, write_netlist_figures
from clarm.study import bias_crossings, bias_loop
from clarm.study.runs import figures_of, model_header, run_deck

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "bias.toml"
LIMITS = ROOT / "signoff" / "bias.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "bias.spice"
RESULTS = ROOT / "clarm" / "analysis" / "data" / "bias_tc.csv"
GENERATOR = "python3 -m clarm.study.bias_tc"
EXTRACT_SECONDS = 600

# Points of the current budget, beside the specification's corners
EXTRA_POINTS = {"low_res_hot": ("tt", "low", 1.98, 125.0), "high_res_cold": ("ss", "high", 1.62, -40.0)}

# Netlists of each point: the kit's model, and the plain resistors of the card
SIDES = ("kit", "card")

# Figures of the benches, the rows that hold them, and the branch current
BENCH_FIGURES = tuple(bias_crossings.FIGURES)
FIGURES = tuple(f"{side}.{figure}" for side in SIDES for figure in BENCH_FIGURES + ("branch_ua",))

# Kit instance of the resistor, and the card's model of its body
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po", re.IGNORECASE)
RESISTOR_LINE = re.compile(r"(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_xhigh_po_\d+p\d+)((?:\s+\S+=\S+)+)\s*",
                           re.IGNORECASE)
RESISTOR_PARAMETERS = ("l", "mult")
CARD_SUBCKT = "sky130_fd_pr__res_xhigh_po"
CARD_MODEL = "resbody"
CARD_PARAMETERS = ("tc1", "tc2", "tnom")

# Probe of the kit's resistance, and the temperature where the plain resistor takes it
PROBE_VOLTAGE = 1e-3
NOMINAL_TEMPERATURE = 27.0

# Branch current as the dc post script notes it at the point's own supply
BRANCH_NOTE = re.compile(r"^dc: the corner's point: .*IB_SWITCH (\S+) uA", re.MULTILINE)


def points(path=LIMITS):
    """Every point of the study: the corners, then the budget's two."""
    found = bias_loop.corners(path)
    clash = sorted(set(found) & set(EXTRA_POINTS))
    if clash:
        raise CheckError(f"{Path(path).name} names a corner {clash[0]}, which is a point of the study")
    return {**found, **EXTRA_POINTS}


def extract(runs):
    """Run signoff's extraction of the bias; return the extracted netlist's text."""
    command = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), "bias", "-j", "1",
               "--out", str(Path(runs).resolve() / "extract")]
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=EXTRACT_SECONDS)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"signoff extract ran past {EXTRACT_SECONDS} s") from None
    if result.returncode != 0 or not EXTRACTED.is_file():
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        raise CheckError(f"signoff extract signoff/bias.toml bias failed with exit {result.returncode} "
                         f"({lines[-1].strip()}), so build the layout first with make netlists layouts")
    return EXTRACTED.read_text()


def card_expressions(path):
    """The card's tc1, tc2 and tnom of the res_xhigh_po body, as the kit's models file writes them."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"kit models file {path} is missing")
    flags = re.IGNORECASE | re.MULTILINE
    block = re.search(rf"^\.subckt\s+{CARD_SUBCKT}\s(.*?)^\.ends", path.read_text(), flags | re.S)
    model = block and re.search(rf"^\.model\s+{CARD_MODEL}\s+r\s+(.*)$", block.group(1), flags)
    if not model:
        raise CheckError(f"{path.name}: no .model {CARD_MODEL} in subcircuit {CARD_SUBCKT}")
    found = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", model.group(1)))
    missing = [name for name in CARD_PARAMETERS if name not in found]
    if missing:
        raise CheckError(f"{path.name}: .model {CARD_MODEL} gives no {missing[0]}")
    return {name: found[name].strip("{}") for name in CARD_PARAMETERS}


def models_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"


def resistor_instances(text):
    """Every res_xhigh_po instance as (line index, name, A, B, kind), kind the model and its parameters.

    Refuses, in one line, a line that names res_xhigh_po outside a comment
    and is no single-line instance of a fixed-width model with l and at most
    mult, and an instance that continues on the next line.
    """
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("*") or not RESISTOR_MODEL.search(line):
            continue
        match = RESISTOR_LINE.fullmatch(line)
        parameters = dict(field.lower().split("=", 1) for field in match.group(6).split()) if match else {}
        try:
            if not match or "l" not in parameters or set(parameters) - set(RESISTOR_PARAMETERS):
                raise ValueError
            [float(value) for value in parameters.values()]
        except ValueError:
            raise CheckError(f"netlist line {index + 1}: cannot parse the res_xhigh_po instance {line.strip()!r}") \
                from None
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise CheckError(f"netlist line {index + 1}: the res_xhigh_po instance {match.group(1)} continues on "
                             "the next line")
        name, plus, minus, _substrate, model = match.groups()[:5]
        kind = " ".join([model.lower()] + [f"{key}={parameters[key]}" for key in RESISTOR_PARAMETERS
                                           if key in parameters])
        found.append((index, name, plus, minus, kind))
    return found


def replace_resistors(text, values):
    """The netlist with each res_xhigh_po instance a plain resistor; values gives (ohm, tc1, tc2) by kind."""
    lines = text.splitlines()
    instances = resistor_instances(text)
    names = {line.split()[0].upper() for line in lines if line.split() and not line.startswith(("*", "+", "."))}
    for index, name, plus, minus, kind in instances:
        if kind not in values:
            raise CheckError(f"no resistance for {kind}, instance {name}")
        if f"R{name}".upper() in names:
            raise CheckError(f"R{name} already names an element of the netlist")
        ohm, tc1, tc2 = values[kind]
        lines[index] = f"R{name} {plus} {minus} {ohm:.10g} tc1={tc1:.10g} tc2={tc2:.10g}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def restate(tc1, tc2, tnom, temperature=NOMINAL_TEMPERATURE):
    """tc1 and tc2 about temperature for a curve given about tnom, the same curve through its value there."""
    step = temperature - tnom
    share = 1 + tc1 * step + tc2 * step ** 2
    return (tc1 + 2 * tc2 * step) / share, tc2 / share


PROBE = """\
.param {names}
{sources}
{instances}
.control
op
{lets}
print {vectors}
.endc
.end
"""


def probe_resistors(folder, header, kinds, card):
    """The kit's resistance of each kind in ohm and the card's tc1, tc2 and tnom, in one tiny run."""
    names = " ".join(f"card_{name}={{{expression}}}" for name, expression in card.items())
    sources = "\n".join(f"VCARD_{name.upper()} card_{name}_node 0 {{card_{name}}}" for name in card)
    lets = [f"let card_{name} = v(card_{name}_node)" for name in card]

    # Put the probe voltage across each kind, substrate and far end at ground
    instances = []
    for number, kind in enumerate(kinds):
        instances += [f"VPROBE_{number} probe_{number} 0 {PROBE_VOLTAGE:g}",
                      f"XPROBE_{number} probe_{number} 0 0 {kind}"]
        lets.append(f"let resistor_{number}_ohm = {PROBE_VOLTAGE:g} / -i(vprobe_{number})")
    vectors = [f"card_{name}" for name in card] + [f"resistor_{number}_ohm" for number in range(len(kinds))]
    deck = header + PROBE.format(names=names, sources=sources, instances="\n".join(instances), lets="\n".join(lets),
                                 vectors=" ".join(vectors))
    output, _core = run_deck(Path(folder), deck)
    found = figures_of(output, vectors)
    coefficients = {name: found[f"card_{name}"] for name in card}
    ohms = {kind: found[f"resistor_{number}_ohm"] for number, kind in enumerate(kinds)}
    return ohms, coefficients


def card_values(folder, condition, kinds, card):
    """The plain resistor of each kind at one point: (R27, TC1, TC2) about 27 C."""
    section, resistor_corner, supply, _temperature = condition
    header = model_header(section, resistor_corner, supply, NOMINAL_TEMPERATURE)
    ohms, coefficients = probe_resistors(folder, header, kinds, card)
    tc1, tc2 = restate(coefficients["tc1"], coefficients["tc2"], coefficients["tnom"])
    for kind, ohm in ohms.items():
        if not ohm > 0:
            raise CheckError(f"the kit gives {kind} {ohm:g} ohm in {folder}")
    return {kind: (ohm, tc1, tc2) for kind, ohm in ohms.items()}


def run_bench(folder, header, text, bench, deck, names, ramp=None):
    """Run one bench on one netlist and its post script; return the figures of names and its output."""
    if ramp is not None:
        header += f".param ramp={ramp}\n"
    run_deck(folder, header + text + deck.read_text().split("\n", 1)[1])
    post = subprocess.run([sys.executable, "-m", "clarm.measure", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise CheckError(f"clarm.measure {bench} failed in {folder}: {post.stderr.strip()}")
    return figures_of(post.stdout, names), post.stdout


def run_side(folder, condition, text):
    """The dc bench and the startup bench at both ramps on one netlist at one point; return their figures."""
    header = model_header(*condition)
    found, output = run_bench(folder / "dc", header, text, "dc", bias_crossings.DECK,
                              ("dvbe_ratio", "line_reg_pct", "idd_ua"))

    # Take the branch current from the dc post script's note
    match = BRANCH_NOTE.search(output)
    if not match:
        raise CheckError(f"clarm.measure dc noted no IB_SWITCH current in {folder / 'dc'}")
    found["branch_ua"] = abs(float(match.group(1)))

    # Run both supply ramps
    for ramp in bias_crossings.RAMPS:
        settled, _output = run_bench(folder / f"startup_{ramp}", header, text, "startup", bias_crossings.STARTUP,
                                     ("settle_us",), ramp)
        found[f"settle_{ramp}_us"] = settled["settle_us"]
    return found


def write_results(path, results, text):
    write_netlist_figures(path, text, "point,figure,value", results, FIGURES, GENERATOR)


def read_results(text, path=RESULTS):
    """The committed figures by (point, figure); refuse a missing or garbled file or another netlist's."""
    return netlist_figures(path, text, "point,figure,value", points(), FIGURES, GENERATOR)


def misses(found, bounds, sides=SIDES):
    """Every (point, side, figure, value) outside its row's bounds."""
    return [(name, side, figure, found[(name, f"{side}.{figure}")]) for name in points() for side in sides
            for figure, (low, high) in bounds.items() if not low <= found[(name, f"{side}.{figure}")] <= high]


# Columns of the table: label, figure, format and unit
COLUMNS = (("branch current", "branch_ua", "{:.3f} uA"), ("dvbe_ratio", "dvbe_ratio", "{:.4f}"),
           ("line_reg_pct", "line_reg_pct", "{:.3f} %"), ("idd_ua", "idd_ua", "{:.2f} uA"),
           ("settle_us, 1 us ramp", "settle_1u_us", "{:.3f} us"),
           ("settle_us, 100 us ramp", "settle_100u_us", "{:.3f} us"))


def table_lines(found):
    """Markdown rows of each point, the kit model beside the card resistor for each figure."""
    heads = [f"{label}, {side}" for label, _figure, _form in COLUMNS for side in SIDES]
    lines = ["| Point | " + " | ".join(heads) + " |", "| --- |" + " --- |" * len(heads)]
    for name in points():
        cells = [form.format(found[(name, f"{side}.{figure}")]) for _label, figure, form in COLUMNS
                 for side in SIDES]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bias's benches with the card's resistor coefficients.")
    parser.add_argument("--runs", default="build/bias_tc")
    parser.add_argument("--out", default=str(RESULTS))
    parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    started = time.time()
    runs = Path(args.runs)
    try:
        conditions = points()
        bounds = bias_crossings.limits(LIMITS)

        # Extract the block and find its resistors
        print(f"{GENERATOR}: signoff extract signoff/bias.toml bias", flush=True)
        text = extract(runs)
        instances = resistor_instances(text)
        if not instances:
            raise CheckError(f"{EXTRACTED.relative_to(ROOT)} holds no res_xhigh_po instance")
        kinds = sorted({kind for *_rest, kind in instances})
        card = card_expressions(models_file())
        print(f"{len(instances)} res_xhigh_po instances of {len(kinds)} kinds; {len(conditions)} points, "
              f"{len(conditions) * len(SIDES)} netlists on {args.workers} workers", flush=True)

        # Probe the kit's resistance at each point's corner, one tiny run each
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {name: pool.submit(card_values, runs / name / "resistors", condition, kinds, card)
                       for name, condition in conditions.items()}
            values = {name: future.result() for name, future in futures.items()}
        for name, kind_values in values.items():
            for kind, (ohm, tc1, tc2) in kind_values.items():
                print(f"{name}: {kind} is {ohm:.2f} ohm at 27 C, tc1 {tc1:.5g}, tc2 {tc2:.5g}", flush=True)

        # Run both netlists at every point side by side, one thread a run
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = {}
            for name, condition in conditions.items():
                netlists = {"kit": text, "card": replace_resistors(text, values[name])}
                for side in SIDES:
                    futures[(name, side)] = pool.submit(run_side, runs / name / side, condition, netlists[side])
            results = {name: {} for name in conditions}
            for (name, side), future in futures.items():
                found = future.result()
                results[name].update({f"{side}.{figure}": value for figure, value in found.items()})
                print(f"{name} {side}: done, branch {found['branch_ua']:.3f} uA", flush=True)
        write_results(args.out, results, text)
        found = read_results(text, args.out)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the table and every miss
    for line in table_lines(found):
        print(line)
    for name, side, figure, value in misses(found, bounds):
        print(f"MISSED: {side} {figure} {value:.4g} at {name}, row {bias_crossings.FIGURES[figure]}")
    out = Path(args.out).resolve()
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    print(f"{GENERATOR}: wrote {shown} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
