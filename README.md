# Clarm

Clarm is a Python library that draws SKY130 analog layout primitives and builds
signed-off blocks from them. The first block is a 915 MHz zero-IF mixer with a
common-mode remover Gm stage, then the PTAT bias that feeds it. Today the
library holds its first primitives: the differential pair, the switching quad
and the guard ring.

Each cell starts from a sizing file in `sizing/`. The netlist generator renders
the cell's schematic from a Jinja2 template in `templates/`, and the layout
generator writes a Magic Tcl script that Magic runs to give the GDS and LEF.
The two are written apart, so LVS compares two real descriptions of the cell.

## Set-up

You need the SKY130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice and
the sign-off command `signoff`, which this project needs and does not ship.
`.ci/run` installs the Python packages and checks that the tools are there.

| Command | What it does |
| --- | --- |
| `make` | builds every netlist and layout from source and runs the sign-off |
| `make test` | runs the unit tests, then everything `make` does |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending
list `signoff/pending`, which is not signed off.

## Primitives

| Primitive | Devices | Arrangement | Ports |
| --- | --- | --- | --- |
| `diff_pair`, common source | two nfet_01v8 | ABBA diffusion islands, a dummy gate at each island end, separate sources | DA DB GA GB SA SB VSS |
| `diff_pair`, common gate | two nfet_01v8 | the same, one gate | DA DB G SA SB VSS |
| `switch_quad` | four nfet_01v8 | two rows A B B A over B A A B, common centroid for both switch pairs | LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS |
| `guard_ring` | none | closed p-tap ring, with an n-tap ring on an n-well inside it when asked | VSS, and VDD for the n-well ring |

Each transistor primitive sits in its own closed p-tap ring on VSS, and every
port is labelled on metal in the top cell. A dummy gate is tied to VSS and its
drain and source both join the island's end net, so the schematic lists the
dummies too. The sizing file `sizing/primitives.yaml` draws each primitive at
the size the mixer will roughly use and at the smallest and largest size that
its generator accepts.

## Sign-off

`signoff run signoff/primitives.toml` runs DRC in the kit's KLayout deck and in
Magic, LVS with sizes, extraction, the LEF check, the planted fault
`lo_gate_open` and two DC benches on the extracted cells.

| Row | Bench | Limit |
| --- | --- | --- |
| `pair_balance` | `benches/pair_dc.sp` | at most 1 % |
| `quad_steering` | `benches/quad_dc.sp` | at least 99 % |

These two rows are the project's own. The locked primitives specification
holds corners only, and the sign-off command wants at least one binding row.

The figures below come from the `signoff run signoff/primitives.toml` that
`.ci/run` ran on a clean clone of the commit that added this table, on
8 cores.

| Item | Result |
| --- | --- |
| DRC, KLayout deck and Magic | 15 of 15 cells clean |
| LVS with sizes | 9 of 9 transistor cells match |
| `pair_balance` | worst 0.785 %, `diff_pair_cs_max` and `diff_pair_cg_max` at tt |
| `quad_steering` | worst 99.997 % at ss_hot_low |
| `lo_gate_open` | caught by LVS |
| Verdict | `SIGNOFF OPEN`, with the guard rings' LVS as the only open item |

The worst pair balance comes from the metal 2 source buses of the largest
pair, which carry about 170 uA a device in this bench.

### Open item

LVS refuses a cell whose schematic holds no device, and a guard ring drawn
alone has none. Its six items stay open in `signoff/pending` under a `tool:`
reason. In their place the test `test_guard_ring_extracts_ports_only` extracts
each ring with Magic and requires no device and the template's ports, with VDD
and VSS apart.

## Layout

| Path | Contents |
| --- | --- |
| `clarm/layout/` | Magic Tcl writer, rule values, one module per primitive |
| `clarm/netlist/` | template rendering |
| `clarm/sizing.py` | sizing file reader and its checks |
| `templates/` | SPICE templates of the primitives |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | configurations, the copied locked limits, the pending list |
| `tests/` | pytest files, with `cases/` and `faults/` |
| `doc/` | design review table |
| `build/` | everything generated, not committed |
