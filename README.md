# Clarm

Clarm is a Python library that draws SKY130 analog layout primitives and builds
signed-off blocks from them. The first block is a 915 MHz zero-IF mixer with a
common-mode remover Gm stage, then the PTAT bias that feeds it. Today the
library holds its first primitives: the differential pair, the switching quad,
the cascoded mirror, the plain mirror, the resistor array, the MiM array, the PNP array and the guard ring.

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
| `make devices` | regenerates the device table `clarm/analysis/data/devices.csv`, which `make test` only reads |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending
list `signoff/pending`, which is not signed off.

## Primitives

| Primitive | Devices | Arrangement | Ports |
| --- | --- | --- | --- |
| `diff_pair`, common source | two nfet_01v8 | ABBA diffusion islands, a dummy gate at each island end, separate sources | DA DB GA GB SA SB VSS |
| `diff_pair`, common gate | two nfet_01v8 | the same, one gate | DA DB G SA SB VSS |
| `diff_pair`, pfet (`polarity: p`) | two pfet_01v8 on an n-well, for the mixer's quasi pair and followers | template only, its layout comes with the mixer's | the same ports and VDD |
| `switch_quad` | four nfet_01v8 | two rows A B B A over B A A B, common centroid for both switch pairs | LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS |
| `cascode_mirror`, nfet | a reference and one to three outputs of nfet_01v8, each a mirror device under its cascode | mirror devices interleaved on one island, cascodes in mirrored islands, common centroid for both | DREF D1 .. G GC REF OUT1 .. VSS |
| `cascode_mirror`, pfet | the same in pfet_01v8, on an n-well | the same | DREF D1 .. G GC REF OUT1 .. VSS VDD |
| `mirror`, nfet | a reference and one to three outputs of nfet_01v8 | the cascoded mirror's lower row alone, devices interleaved on one island, common centroid | DREF D1 .. G VSS |
| `mirror`, pfet | the same in pfet_01v8, on an n-well | the same | DREF D1 .. G VSS VDD |
| `res_array` | two to four resistors of res_xhigh_po units | one row of interdigitated units, each resistor in series or parallel, a dummy unit at each row end | R1_A R1_B R2_A R2_B ... VSS |
| `mim_array` | two or four capacitors of cap_mim_m3_1 units | a square array in common centroid, each capacitor paired with its half-turn image, inside a full ring of dummy units | C1_TOP C2_TOP ... BOTTOM VSS |
| `pnp_array` | nine pnp_05v5_W3p40L3p40 units | 3 x 3, the single unit in the centre and the eight others around it, in one or two rings of dummy units | B E1 E8 VSS |
| `guard_ring` | none | closed p-tap ring, with an n-tap ring on an n-well inside it when asked | VSS, and VDD on metal 2 for the n-well ring |

The transistor primitives are drawn for 915 MHz. Every gate finger runs from
a poly bar below the diffusion to one above it, each bar holds five rows of
contacts under a metal 1 strap, and metal 1 connectors beside the islands
join the straps to the gate's bus. Sources and drains rise on metal 2 to
buses on metal 3. Twin nets meet their buses on opposite sides of the row,
or swap slots from one row of the quad to the other, so that each net
crosses the same wires as its twin. In the quad a VSS shield bus lies
between the tail buses and the LO buses, and the LO trunks stand on the left
of the cell, away from the output and tail trunks on the right.

Each transistor primitive sits in its own closed p-tap ring on VSS, and every
port is labelled on metal in the top cell. A dummy gate is tied to its body,
VSS in an nfet cell and VDD in a pfet cell, and its drain and source both
join the island's end net, so the schematic lists the dummies too. The sizing file `sizing/primitives.yaml` draws each primitive at
the size the mixer will roughly use and at the smallest and largest size that
its generator accepts. It keeps the mixer-size fingers short (0.5 um in both
pairs and 1 um in the quad), since gate resistance grows with finger width.
The finger widths are multiples of 10 nm, so that each group's centroid,
at half the width, lies on the 5 nm grid, which the layout checker requires.

### Cascoded mirror

The reference has `fingers` fingers and each output its ratio times as many.
Each device is a mirror device, gate G, under its own cascode, gate GC.

| Port | Description |
| --- | --- |
| DREF, D1 to D3 | mirror drains, which are the cascodes' sources |
| G, GC | mirror gates and cascode gates |
| REF, OUT1 to OUT3 | cascode drains of the reference and the outputs |
| VSS | p-tap ring, and the sources of an nfet mirror |
| VDD | pfet mirror only, its sources, n-well and n-tap ring |

The mirror devices share one island on the lower row. It begins and ends
with one reference finger on a DREF stripe, and between them units of two
fingers around a drain follow in a symmetric interleaved order. So every
source stripe carries two fingers' current, and every device has its
centroid at the middle of the island. Each cascode has two islands on the
upper row, placed as mirror images about the middle. The mirror drains meet
their buses between the rows and join through metal 2 trunks on the right.
The source bus is 4 um of metal 3, tied to the ring at both ends and
labelled in its middle, where a block feeds it. A pfet mirror stands on an
n-well inside an n-tap ring on VDD, where its dummy gates and its source bus
end, and the p-tap ring on VSS closes around the well. The gate-bar contacts
keep 235 nm from p diffusion (licon.9 with psdm.5a) and 190 nm from n
diffusion.

A symmetric order exists only when at most one device has an odd count of
two-finger units once the reference's two end fingers are taken away. The
sizing reader refuses other combinations of `fingers` and `ratios`.

| Cell | Polarity | Finger W x L | Reference fingers | Output ratios |
| --- | --- | --- | --- | --- |
| `cascode_mirror_p_bias` | p | 4.0 um x 2.0 um | 4 | 1, 2 |
| `cascode_mirror_p_min` | p | 0.42 um x 0.15 um | 2 | 1 |
| `cascode_mirror_p_max` | p | 5.0 um x 2.0 um | 8 | 8, 8, 8 |
| `cascode_mirror_n_mixer` | n | 5.0 um x 0.5 um | 2 | 8, 8 |
| `cascode_mirror_n_min` | n | 0.42 um x 0.15 um | 2 | 1 |
| `cascode_mirror_n_max` | n | 5.0 um x 2.0 um | 8 | 8, 8, 8 |

### Plain mirror

The `mirror` primitive is the cascoded mirror's lower row alone, for an
output whose voltage leaves no room for a cascode. The reference has
`fingers` fingers and each output its ratio times as many, all on gate G.
Its gates may be 8 um long, four times the cascoded mirror's limit, for a
higher output resistance.

| Port | Description |
| --- | --- |
| DREF, D1 to D3 | drains of the reference and the outputs |
| G | gates, which a block ties to DREF for a diode-connected reference |
| VSS | p-tap ring, and the sources of an nfet mirror |
| VDD | pfet mirror only, its sources, n-well and n-tap ring |

The island, its two dummy gates on DREF, the 4 um source bus and the rule on
`fingers` and `ratios` are those of the cascoded mirror. The drains meet
their buses above the row, each labelled on metal 3 in its middle, where a
block reaches it.

| Cell | Polarity | Finger W x L | Reference fingers | Output ratios |
| --- | --- | --- | --- | --- |
| `mirror_p_bias` | p | 4.0 um x 2.0 um | 4 | 6 |
| `mirror_p_min` | p | 0.42 um x 0.15 um | 2 | 1 |
| `mirror_p_max` | p | 5.0 um x 8.0 um | 8 | 8, 8, 8 |
| `mirror_n_bias` | n | 4.0 um x 8.0 um | 4 | 1, 6 |
| `mirror_n_min` | n | 0.42 um x 0.15 um | 2 | 1 |
| `mirror_n_max` | n | 5.0 um x 8.0 um | 8 | 8, 8, 8 |

### Resistor array

The `res_array` units stand side by side in one row, all of one width and
length. The first half of the row takes the resistors in turn and the second
half is its mirror image, so every resistor has its centroid at the middle of
the row. Each unit has a 2.16 um head at both ends, contacted over its whole
length through li and metal 1 and raised on metal 2 to metal 3. A parallel
resistor has all its top heads on its A bus above the row and all its bottom
heads on its B bus below it. A series resistor chains its units in row order,
alternately at the top and the bottom heads, and each joint gets a short
metal 3 track of its own. Both ends of a series resistor then lie below the
row. The end buses are stacked so that the two risers of every resistor add
up to the same length. The dummy unit at each row end has both heads on the
ring.

The sizing key `unit_length` is the model's `l`. Magic extracts the body
plus the 80 nm of resistor marker that reaches into each head, so the
generator draws the body 160 nm shorter. The body must stay 350 nm long or
more, which makes 0.51 um the shortest unit, and the length must be a
multiple of 10 nm so that the centroid stays on the 5 nm grid.

| Cell | Unit | Resistors | Connection |
| --- | --- | --- | --- |
| `res_array_mixer` | 5.73 um x 9.5 um | 2 of 4 units | parallel |
| `res_array_bias` | 5.73 um x 7.65 um | 2 of 2 units | series |
| `res_array_min` | 0.35 um x 0.51 um | 2 of 2 units | parallel |
| `res_array_max` | 5.73 um x 40 um | 4 of 8 units | series |

The planted fault `res_contact_spacing` draws one head 2.0 um long, too short
for its 2.0 um licon slot to keep 80 nm from the body. Magic's DRC catches it
with its rule licon.1c + li.5, which wants each head to reach 2.16 um beyond
the body. The kit's KLayout deck that the sign-off runs has no rule on poly
resistor contacts and passes it. Magic also writes no licon into such a head,
yet extracts the head as a contact, so LVS passes it too.

### MiM array

The `mim_array` units are squares of capm, each the bottom plate's metal 3
under a top plate of metal 4, and they stand in a square array of
`array_side` units a side. The capacitors share the units equally. Every row
holds the units of one pair of capacitors, half each, in the mirror-symmetric
order of the resistor array, swapped from one row to the next. The units
of each capacitor are the images of its partner's units under a half turn
about the array's centre, which the layout checker proves. So every
capacitor has its centroid at the centre. The generator draws the wiring so
that it too turns into itself with the partners swapped, which the checker
does not prove. The `capacitor_match` row holds the result at 915 MHz. A
full ring of dummy units at the same pitch closes the array, with both
plates on VSS.

| Port | Description |
| --- | --- |
| C1_TOP to C4_TOP | top plates, one a capacitor, on metal 4 spines beside the array |
| BOTTOM | the shared bottom plate, a metal 3 sheet under all active units, taken out on metal 2 |
| VSS | p-tap ring, and both plates of every dummy unit |

All capacitors share one bottom sheet, so that no bottom-plate wiring has to
thread between the interleaved units, and the bottom plate's larger parasitic
to the substrate lies on one net, which you tie to a quiet supply. The first
capacitor of a pair reaches up from each of its units to a metal 4 lane in
the row gap above and runs right to its spine, the second reaches down and
runs left. With four capacitors the first pair takes the outer quarters of
the rows and the second pair the middle half, so that the spines nest
without crossing. The dummies share one metal 3 band, which reaches the ring
through via stacks at its corners. The generator refuses an odd count of
capacitors, which cannot pair under a half turn, and an array side that is
not a multiple of 4. Units stop at 10 um, since in a `signoff run
signoff/primitives.toml` of a first generator with 30 um units the lanes
parted the two pairs of the four-capacitor array by 7.6 to 10 % at 915 MHz.

| Cell | Unit | Array | Capacitors |
| --- | --- | --- | --- |
| `mim_array_mixer` | 10 um x 10 um | 4 x 4 | 2 of 8 units |
| `mim_array_min` | 2 um x 2 um | 4 x 4 | 2 of 8 units |
| `mim_array_max` | 10 um x 10 um | 8 x 8 | 4 of 16 units |

### PNP array

The `pnp_array` holds the nine PNP units of the bias block's delta-VBE core.
Each unit is a 3.40 um square p+ emitter, which Magic extracts as
sky130_fd_pr__pnp_05v5_W3p40L3p40 from its area of 11.56 um2, in an n-well
of its own that an n-tap ring closes. The well is the base and the
substrate under it the collector. The 0.68 um unit is never used, since its
delta-VBE ratio lies above the bias specification's band.

| Port | Description |
| --- | --- |
| B | base, every unit's n-well and n-tap ring, on metal 2 |
| E1 | emitter of the single unit, on metal 3 |
| E8 | emitters of the eight units, joined, on metal 3 |
| VSS | collector, the substrate and its p-tap ring |

The single unit E1 stands in the centre of a 3 x 3 square and the eight E8
units around it, so both have their centroid at the centre unit. One or two
rings of dummy units close the square into a 5 x 5 or 7 x 7 array. Each
dummy has its emitter tied to its own base ring, so its junction stays at
zero bias whatever B and VSS do, and it draws no current. Every unit, dummies
included, has the same emitter contacts through li, metal 1 and via 1 to a
metal 2 plate. Metal 1 straps join the base rings across the gaps between
the wells, and B is labelled on the plate of the middle dummy on the left.

The eight E8 plates join on a metal 2 square. E1 at the centre and E8 at
the unit below it rise through equal via 2 arrays to metal 3 trunks that run
up and down to the ring. E8's trunk is one pitch shorter, so the generator
draws it narrower in the ratio of the lengths. Both trunks then hold the
same count of squares, and at the equal emitter currents of the bias they
drop the same voltage. The p-tap ring on VSS keeps 0.7 um from the wells,
since Magic grows the PNP marker 0.4 um around each well and would spread it
over a p-tap that it meets.

The sizing key `dummy_rings` is 1 or 2, and `unit_gap` is the space between
neighbouring wells, from 1.27 um (nwell.2a) to 4.0 um. The pitch is the
well's 5.38 um plus the gap. You declare the ratio group as
`{ratio: [{emitter: E1}, {emitter: E8}]}`.

| Cell | Dummy rings | Well gap | Pitch | Outer edge of the ring |
| --- | --- | --- | --- | --- |
| `pnp_array_bias` | 1 | 1.5 um | 6.88 um | 35.12 um square |
| `pnp_array_min` | 1 | 1.27 um | 6.65 um | 34.20 um square |
| `pnp_array_max` | 2 | 4.0 um | 9.38 um | 63.88 um square |

## Device data

The hand analysis sizes devices from a table of ngspice DC sweeps of the
kit's models, which `make devices` writes and the repository holds. Each
sweep runs one device of W = 5 um and nf = 1 at one drain voltage, with VGS
from 0.20 V to 1.50 V in 50 mV steps. The pfet rows hold VSG and VSD.

| Axis | Values |
| --- | --- |
| Device | nfet_01v8, nfet_01v8_lvt, pfet_01v8 |
| Section | tt, ss, ff |
| Temperature | -40, 27, 125 C |
| Length | 0.15, 0.5, 1.0 um |
| Drain voltage | 0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.50, 0.70, 0.90, 1.20, 1.50 V |

| Column | Contents |
| --- | --- |
| `device`, `section`, `temperature_c`, `length_um`, `vds_v` | the combination and its drain voltage |
| `vgs_v` | gate voltage of the point |
| `id_w_a_per_um` | drain current over width, in A/um |
| `gm_id_per_v`, `gds_id_per_v` | gm/ID and gds/ID, in 1/V |

gm and gds are differences of the terminal current over 1 mV, so they
include the diffusion resistances of the kit's subcircuit. The table holds
7 significant digits. You read it with `DeviceTable.load`, which refuses a
combination that lacks any of the drain voltages. Then
`at(device, section, temperature, length, gm_id=..., vds=...)`, or `vgs=...`
in place of `gm_id`, interpolates along one sweep. It takes VDS = 0.9 V
unless you give `vds`. Between two table drain voltages it interpolates
linearly in VDS, with ID/W in its logarithm as along VGS.
`Curve.of(table, device, section, temperature, length, vds=...)` gives the
smooth curve of `clarm.analysis.curves` at a drain voltage in the same way,
and its `gds_w(vgs)` the output conductance per um. A VDS outside 0.10 to
1.50 V, a gm/ID outside the sweep's range, or a combination that the table
lacks, fails.

```
python3 -m clarm.analysis.devices generate OUT.csv --workers N
```

The generator runs the 27 combinations of device, section and temperature as
one ngspice run each, on N workers. Each run sweeps the gate at every drain
voltage and 1 mV above and below it. A failed or timed-out run, or a missing
or garbled value, stops it and writes no table. `make devices` took 37 s on
8 workers and wrote 24057 points, 1.5 MB.

## Layout checker

Extraction cannot see a matched group drawn off-centre, a missing dummy or a
guard ring with a gap, so `clarm.check` proves these from the GDS. You run it
on every cell of a sign-off configuration, or on one GDS with a file that
declares its groups:

```
python3 -m clarm.check signoff/primitives.toml
python3 -m clarm.check --gds FILE.gds --cell TOP --groups FILE.yaml
```

`make check` runs the first form after the layouts, and `make` and
`make test` run `make check` before the sign-off. The checker prints one line
for each cell and each group as it goes, a line that starts with `FAIL` for
each broken rule with the cell and the place in um, and a count at the end. It
exits with 1 on any failure.

You declare a matched group in the sizing file, under the cell's key
`groups`, by the terminal nets of its members. For example the common-source
pair is `{pair: [{gate: GA}, {gate: GB}]}`, the common-gate pair
`{pair: [{source: SA}, {source: SB}]}`, and each switch pair of the quad names
a gate and a source. A resistor member names its two ends as `plus` and
`minus`, in either order, as in
`{pair: [{plus: R1_A, minus: R1_B}, {plus: R2_A, minus: R2_B}]}`. A MiM
capacitor member names its `top` plate and may name its `bottom` plate, as in
`{pair: [{top: C1_TOP}, {top: C2_TOP}]}`, and a PNP member names its
`emitter` and may name its `base` and `collector`, as in
`{ratio: [{emitter: E1}, {emitter: E8}]}`. A member names terminals of one
device kind, and a group holds members of one kind. A
declaration file for one GDS holds the same mapping under
`cells: {CELL: {groups: ..., singles: ...}}`, where each cell has groups,
singles or both.

A device that is matched to nothing, such as a start-up device or a
compensation capacitor, you declare as a single under the cell's key
`singles`. It maps a plain name to one member, as in
`{start: {gate: SU, drain: N1}, compensation: {top: Y, bottom: VDD}}`. Each
single must match exactly one device, which no group member and no other
single holds, and it has no centroid or dummy rule. In a cell of singles
alone no rule asks for dummies, so every own device there must be a single,
even one that ends its island.

A block such as the bias is a top cell that places the primitives of its
sizing file and small cells of its discrete devices. The block's sizing
file names it under the key `block` and declares the small cells under the
key `layout`, in the form of a declaration file's `cells`:

```
block: bias
layout:
  start_up: {singles: {pull: {gate: VSS, drain: SU}}}
```

A sign-off configuration whose cell is the block is checked with the groups
of every cell under `cells` and the groups and singles under `layout`, and
each declared cell must stand under the top. A cell under `layout` may not
also stand under `cells`, and every reader of the sizing file refuses a
garbled `layout` key.

The checker finds every gate region (poly over diffusion), traces its gate
and its two diffusion sides through licon, li, the metals and their vias to
the labels of the checked cell, and takes a member's gates from those nets
alone. A gate whose source and drain are one net never counts as a member.

A finger's gate bars are the pieces of poly outside the diffusion that touch
its two ends. Both bars of every finger of a member must reach metal 1
through licon, li and mcon. All the metal 1 that they reach must be one net
when traced through metal and vias alone, and that net must carry the
gate's label where the gate has one. LVS passes a bar that hangs on its
fingers alone, since the fingers join it to the other bar in poly, but the
checker fails it.

A gate's body net is the net of the n-tap inside its n-well, or of the
p-tap outside every n-well. A dummy gate on its body net is off whatever its
diffusion does, so it may sit on a member's terminal, as the dummies of a
mirror do on its source rail.

A resistor unit is a body of poly under the poly resistor marker poly.res
(66/13). The checker splits the poly at each body, so that the unit's two
heads trace as two nets, and it knows urpm (79/20) and rpm (86/20) as well.
Units joined through nets of no label form one resistor, a series string,
whose ends are the labelled nets it touches. A member takes every unit of
the resistors whose ends are its nets, so the units of a parallel resistor
all count. A unit whose two heads are one net is a dummy and never counts as
a member. A row is the set of units side by side whose bodies span the same
extent across the row. Vertical bodies of the same y extent form a row
ordered by x, and horizontal bodies of the same x extent a row ordered by y.

A MiM unit is a top plate, capm (89/44), over metal 3. Its top net runs from
capm through via3 to metal 4, and its bottom net is the metal 3 under it.
Only metal 3 outside every top plate meets via3, so the two plates trace as
two nets. A PNP unit is an emitter, p+ diffusion inside one n-well under the
PNP marker pnpid (82/44). Its emitter net runs through licon and up, its base
net is that of the n-tap in the same well, and its collector net is the
labelled net of the p-taps outside every n-well, those at the unit's marker
where there are any. A gate region in diffusion under the PNP marker is no
transistor. A unit whose terminals are all one net, a MiM unit with both
plates on one net or a PNP unit with its emitter on its base, is a dummy and
never counts as a member.

The MiM units of a cell form one array, and so do its PNP units. A column is
a run of units whose x extents overlap, and a row a run whose y extents
overlap. The array's dummy ring is every unit in its first or last row or
column, and each further ring inwards that is whole and holds dummies only.
A ring dummy may sit on ground, as a dummy gate may sit on its body
net. So a MiM dummy may have a plate on the net of the substrate under it,
where the plate adds nothing to a member. A PNP dummy may have its emitter
on its own base or on its collector, and its base and collector on a member's
base or collector net, since an array with one common n-well shares its base.

In a MiM group the half turn about the array's centre takes the place
(column, row) to (last column - column, last row - row). Every unit of a
member must land on a unit of one other member, its partner, so a capacitor
that lands on its own units, on a dummy or on two members fails. The
checker compares places on the array's grid, and the centroid rule holds the
exact geometry.

The ring's tie to VSS must not lean on li or poly. An mcon must lie on the
ring within 1 um of every point of it, in x and in y, and every piece of
metal 1 over those mcons must reach a VSS label when traced through metal
and vias alone. The ring's li then carries current only over the short way
from a contact to its nearest mcon. A ring that reaches VSS only through a
strip of li, at about 12.8 ohm a square, fails.

| Rule | Fails when |
| --- | --- |
| `centroid_apart` | the area centroids of a group's members, over gates, resistor bodies, MiM top plates or PNP emitters, differ at all |
| `centroid_off_grid` | the common centroid is off the 5 nm grid |
| `dummy_missing` | an island that holds a member's gate ends in a member's gate, a row that holds a member's unit ends in a member's unit, or an array that holds a member's unit has a member's unit or an empty place in its dummy ring |
| `dummy_tied` | an island's end gate has its gate on a member's terminal net other than its own body net, a row's end unit has a head on a member's terminal net, or a ring dummy of an array has a terminal on a member's terminal net other than the ties above |
| `ring_missing`, `ring_open`, `ring_holes` | the cell's own p-tap (tap under p+ implant) has no piece, or its largest piece is not one piece with one hole |
| `device_outside_ring` | diffusion, tap, poly, n-well or a MiM top plate of the cell's tree lies outside that hole |
| `ring_uncontacted` | a point of the ring lies more than 1 um from a contact on it, in x or in y |
| `ring_not_vss` | the ring's net carries no label VSS of the cell |
| `ring_unstrapped` | a point of the ring lies more than 1 um from an mcon on it, in x or in y |
| `ring_not_tied` | a piece of metal 1 over the ring's mcons reaches no VSS label through metal and vias alone |
| `gate_bar_open` | a finger of a member has not two gate bars, a bar reaches no metal 1 through licon, li and mcon, or the metal 1 of a finger's bars is more than one net through metal alone or lacks the gate's label |
| `partner_not_image` | the half-turn images of a MiM member's units are not all units of one other member |
| `net_unlabelled`, `member_missing`, `member_ambiguous`, `member_overlap` | a declared net has no label, or a member or single matches no gate or unit, those of two devices, or one of another member of its group, a single one of a member or another single |
| `label_short` | a terminal net of a gate or a unit carries two labels |
| `device_unassigned`, `groups_missing` | a gate has not two diffusion sides or lies under poly.res or in diffusion under pnpid, a resistor body has not two heads at opposite ends, a top plate has no metal 3 under all of it, diffusion under pnpid is no p+ emitter in one n-well, an emitter's well or substrate has not one net, an array's units do not stand one to a place, a gate or unit is no single and in no group and ends no island or row or lies in no dummy ring, or a cell holds gates or units and declares no group or single |
| `unknown_layer`, `cell_missing`, `input` | a layer that the checker does not know, a missing cell, or a missing or garbled GDS, configuration or declaration |

The checker checks the top cell's ring and then each cell under it that holds
devices, each against its own p-tap shapes only. So a gap in a primitive's
ring fails even inside a whole ring of the block. Nets are named by the
labels of the cell being checked, never by those of its children.

Transistor, resistor, MiM and PNP groups are checked. The checker knows the
drawing layers of devices, implants and conductors up to metal 5, the
resistor layers, capm, pnpid, the low-threshold marker lvtn (125/44) of the
lvt fets, and the label and pin layers of the conductors. Any other layer
fails as unknown, among them capm2 (97/44) of a MiM capacitor on metal 4.

## Sign-off

`signoff run signoff/primitives.toml` runs DRC in the kit's KLayout deck and in
Magic, LVS with sizes, extraction, the LEF check, the planted faults
`lo_gate_open`, `ring_gap` and `res_contact_spacing` and eight benches on the
extracted cells at the blocks' operating points.

| Bench | What it runs |
| --- | --- |
| `benches/pair_dc.sp` | each pair's gate driven by a servo to 2 mA in both devices (105 uA in the smallest pairs), sources at ground |
| `benches/quad_offset.sp` | each switch pair alone with a 500 uA tail, LO gates at 0.8 V split by -1, 0 and +1 mV |
| `benches/gate_ac.sp` | the mixer-size cells at their operating point, one gate net driven at 915 MHz |
| `benches/twin_ac.sp` | every cell with its devices off, one port net driven at 915 MHz |
| `benches/mirror_dc.sp` | each cascoded mirror with REF and every output at one voltage, G driven by a servo to 10 uA of reference in the bias's pfet mirror and 100 uA in the mixer's nfet sinks, the smallest and largest cells at the same current a square of W/L, and each plain mirror with G tied to DREF, 10 uA into its reference in both bias cells, the smallest and largest cells of each polarity at the same current a square of W/L, and every output held at the reference's drain voltage, which keeps it saturated |
| `benches/res_dc.sp` | each resistor at its block's current, 1 mA in the mixer loads and 10 uA in the bias resistors, ends held as in the block |
| `benches/pnp_dc.sp` | each PNP array with 10 uA into E1 and into E8, base and collector at ground |
| `benches/mim_ac.sp` | each capacitor's top plate driven at 915 MHz, BOTTOM on the supply and every other port at AC ground |

| Row | Figure | Limit |
| --- | --- | --- |
| `pair_balance` | drain current difference over the mean | at most 1 % |
| `switch_offset` | LO difference that splits a pair's tail equally | -0.5 mV to 0.5 mV |
| `input_gate_resistance` | real part of one input device's gate impedance | at most 10 ohm |
| `switch_gate_resistance` | real part of one switch's gate impedance | at most 25 ohm |
| `twin_capacitance` | capacitance difference of a net and its twin over their mean | at most 3 % |
| `mirror_ratio` | largest difference of an output's current from its ratio times the reference's | at most 1 % |
| `resistor_match` | largest difference of a resistor from its array's mean over the mean | at most 0.2 % |
| `pnp_ratio` | VEB of E1 less VEB of E8, over kT/q at the run's temperature | 1.975 to 2.183 |
| `capacitor_match` | largest difference of a capacitor from its array's mean over the mean | at most 0.5 % |

These rows are the project's own. The locked primitives specification holds
corners only. `gate_ac` also prints `quasi_gate_ohm` for the common-gate pair,
which no row holds. LO_P, LO_N and G each feed two equal devices, so the bench
gives twice the real part at that net as the resistance of one device.

The figures below come from the `signoff run signoff/primitives.toml` that
`.ci/run` ran on a clean clone of commit 6a72ac8, on 8 cores.

| Item | Result |
| --- | --- |
| DRC, KLayout deck and Magic | 31 of 31 cells clean |
| LVS with sizes | 25 of 25 cells with devices match |
| `pair_balance` | worst 0.626 %, `diff_pair_cs_max` and `diff_pair_cg_max` at ff_cold_high |
| `switch_offset` | worst 0.101 mV, `switch_quad_max` at ff_cold_high |
| `input_gate_resistance` | worst 6.54 ohm at ss_hot_low |
| `switch_gate_resistance` | worst 9.50 ohm at ss_hot_low |
| `twin_capacitance` | worst 2.38 %, LO_P and LO_N of `switch_quad_min` at ss_hot_low |
| `mirror_ratio` | worst 0.740 %, `cascode_mirror_n_max` at ss_hot_low; 0.0027 % in `cascode_mirror_p_bias` |
| `resistor_match` | worst 0.0263 %, `res_array_mixer` at ff_cold_high |
| `capacitor_match` | worst 0.0957 %, `mim_array_max` at ss_hot_low |
| `pnp_ratio` | 2.1198 at ff_cold_high to 2.1330 at ss_hot_low, all three arrays |
| `lo_gate_open` | caught by LVS |
| `ring_gap` | caught by the layout checker, `FAIL ring_open` |
| `res_contact_spacing` | caught by DRC, Magic's licon.1c + li.5 |
| Layout checker, `make check` in the same run | 31 of 31 cells clean |
| Verdict | `SIGNOFF OPEN`, with the guard rings' LVS as the only open item |

The worst pair balance comes from the metal 3 source buses of the largest
pair, whose A islands lie farther from the bus's middle than its B islands.
The worst twin capacitance is LO_N against LO_P in the smallest quad, where
LO_N's trunk stands outside LO_P's, next to the ring, and so couples more to
VSS. The mirror figure comes from the drop along the source bus, which the
reference's few fingers sample at other places than the outputs' many. In a
`signoff run signoff/primitives.toml` of a first layout, with the reference
in the middle, a 1.2 um bus and VSS labelled only on the ring,
`cascode_mirror_n_max` reached 19 % at ss_hot_low, and the bench's pfet
cascode gates at 0.3 V left the mirror devices in triode there. The
resistor figure comes from the longer metal 3 runs of the outer resistor's
units. The resistances at tt are 845.7 and 845.3 ohm in `res_array_mixer`,
5.468 and 5.466 kohm in `res_array_bias`, 1.793 kohm in `res_array_min` and
113.04 kohm in `res_array_max`. The capacitances at tt are 1.782 pF in
`mim_array_mixer`, 96.39 fF in `mim_array_min`, and 3.527 and 3.533 pF for
the two pairs of `mim_array_max`, whose outer and inner pairs reach their
spines through lanes of different length.

### Open item

LVS refuses a cell whose schematic holds no device, and a guard ring drawn
alone has none. Its six items stay open in `signoff/pending` under a `tool:`
reason. In their place the test `test_guard_ring_extracts_ports_only` extracts
each ring with Magic and requires no device and the template's ports, with VDD
and VSS apart.

## Mixer benches

Four decks in `benches/` measure the mixer. Each instantiates the cell
`mixer` with the ports VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N, drives every
port from an EMF behind its source resistance, writes its waveforms with
`wrdata` into the run folder, and leaves the figures to the post script
`python3 -m clarm.measure BENCH`, which reads that folder from
`$SIGNOFF_DIR`. The decks set `.options klu` and a 40 ps maximum step,
since a tt run of the mixer's template at 40 ps read gain 0.023 dB and IIP3
0.058 dB from the 20 ps run at 53 % of its core time (the mixer's design
notes give the run). They wait for `signoff/mixer.toml`, so no sign-off
runs them yet.

| Drive | Source |
| --- | --- |
| RF, one tone | 920 MHz, -30 dBm available, EMFs of 10 mV and -10 mV each behind 25 ohm |
| RF, two tones | 920 and 921 MHz, each as above, in series |
| RF, single-ended | one EMF of 20 mV behind 50 ohm on RF_P, RF_N through 50 ohm to ground |
| LO | 915 MHz, -2 dBm available, EMFs of 0.251 V and -0.251 V each behind 25 ohm |

| Bench | Run | Figures |
| --- | --- | --- |
| `twotone` | two RF tones, 1.2 us, spectrum from 0.2 us to 1.2 us in 1 MHz bins | `gain_db`, `iip3_dbm`, `iip3_floor_limited`, `iip2_dbm`, `iip2_floor_limited`, `idd_ma`, `floor_dbc` |
| `drive` | one RF tone, differential and then single-ended in one run | `gain_diff_db`, `gain_se_db`, `se_penalty_db` |
| `spread` | one RF tone at 1.62, 1.80 and 1.98 V and -40, 27 and 125 C, 0.4 us a point, spectrum from 0.2 us in 5 MHz bins | `gain_1v62_m40c_db` and the eight other points, `gain_spread_db` |
| `isolation` | the LO alone, the RF pins on 25 ohm each | `lo_rf_db`, `lo_rf_floor_limited` |

The script resamples each waveform onto a 10 ps grid, takes a rectangular
FFT of the window, and reads each tone in its own bin. The conversion gain
is the differential IF at 5 MHz over the differential RF at the pins at
920 MHz. IIP3 is the lower of the (5, 4) MHz and (6, 7) MHz pairs, IIP2
comes from the mean of the 5 and 6 MHz tones and the 1 MHz tone, and both
refer to the -30 dBm of a tone. The drive bench divides the IF amplitude by
the EMF in both runs, so that its penalty compares the two outputs at equal
available power. The isolation bench sums the 915 MHz power into both
source resistors.

Each bench reads a numerical floor, the median of bins where its run holds
no strong product, and prints it as the table shows.

| Bench | Floor bins | Printed as |
| --- | --- | --- |
| `twotone` | 2, 3, 8, 9, 13, 14, 19 and 20 MHz | `floor_dbc`, against the mean of the 5 and 6 MHz tones |
| `drive` | 2, 3, 8, 9, 13, 14 and 19 MHz of each run | a note, against the 5 MHz tone |
| `spread` | 30 to 100 MHz of each point | a note of the highest point, against its 5 MHz tone |
| `isolation` | 905 to 925 MHz less 915 MHz | a note, in dBm |

The two-tone bins hold fourth- and fifth-order products only. One RF tone
puts every IF product on a multiple of 5 MHz, so the drive bins are the
two-tone bins less 20 MHz, the IF's fourth harmonic. Every 5 MHz bin of a
spread point is a harmonic of the IF, and from the sixth harmonic at 30 MHz
up a bin holds products of order 12 and more only. The isolation bins lie
beside the LO, where an LO-only run has no product, and the script takes
that floor as no lower than -180 dBm.

Where an IM2 or IM3 tone lies less than 10 dB above the floor, you get the
intercept for a tone 10 dB above the floor, which is lower than the true
one, and its flag at 1. Where the 915 MHz leak lies less than 10 dB above
the isolation floor, zero included, you get the isolation of a leak 10 dB
above the floor and `lo_rf_floor_limited = 1`, which is lower than the true
isolation and so on the safe side of the `lo_rf_isolation` row. RF pins of
exactly zero have a floor of zero, and the -180 dBm still gives them a
finite bound. A symmetric schematic's isolation reads 159 dB at its floor, a
leak of about -161 dBm, well above that ("Design review of the plan", the
notes after its table).

The spread deck runs each point as `alterparam`, `reset`, `option temp`,
`tran`, since in ngspice-45 `alterparam` without `reset` leaves the supply
unchanged and `reset` discards an earlier `option temp`. The script fails
unless each point's supply is within 1 mV of the one asked for and the
supply currents at -40 C and 125 C differ at every supply.

The script exits 1 with a one-line reason, so that the run is void, on

- a missing or empty file, a header other than the deck's, a garbled or non-finite value, or a time that does not rise,
- a window that the waveform does not cover, or a step above 40 ps inside the window,
- an RF tone at the pins below 1 % of its EMF, or an IF tone below a thousandth of the RF at the pins,
- an IF floor above -60 dBc in a `twotone` or `drive` run or at any `spread` point, or IF floor bins of exactly zero,
- a `spread` point whose supply is not the one asked for, or one supply current at both -40 C and 125 C.

If you meet a floor near 0 dBc, look for a corrupted sample. One that
still parses spreads over every bin and lifts the floor to about 0 dBc
("Design review of the plan", DR23), while a real run's floor lies near
-108 dBc ("Clarm architecture", section Measurement conventions). A figure
that rounds to zero prints as 0.000000, without a sign.

### Proof on behavioural stand-ins

`tests/test_mixer_benches.py` runs each deck in ngspice on a behavioural
mixer of B-sources in `tests/cases/benches/`, in a run folder laid out as
signoff lays it, and runs the post script as signoff runs it. Each stand-in
has the mixer's ports and a 20 MHz IF pole, and its figures follow from its
coefficients in closed form. Its powers are products, since ngspice-45
evaluates `x**3` of a negative x as |x|^3.

| Stand-in | What it holds | Bench |
| --- | --- | --- |
| `mixer_poly.sp` | a linear and a cubic term commutated by the LO, and a square term added uncommutated | `twotone` |
| `mixer_leak_positive.sp`, `mixer_leak_negative.sp` | a common-mode leak of either sign | `drive` |
| `mixer_law.sp` | a gain that follows supply and temperature, and a supply current that follows temperature | `spread` |
| `mixer_coupling.sp` | unequal LO-to-RF couplings on the two sides | `isolation` |
| `mixer_isolated.sp` | no LO-to-RF coupling, so that the RF pins rest at exactly 0 V | `isolation` |

The figures below come from `python3 -m pytest -v -s
tests/test_mixer_benches.py` on the commit that added the benches.

| Figure | Closed form | Measured |
| --- | --- | --- |
| `gain_db` | 9.8971 dB | 9.9079 dB |
| `iip3_dbm` | -4.7890 dBm | -4.7889 dBm |
| `iip2_dbm` | 20.2070 dBm | 20.2049 dBm |
| `idd_ma` | 2 mA | 2.0000 mA |
| `se_penalty_db`, positive leak | 0.3407 dB | 0.3407 dB |
| `se_penalty_db`, negative leak | 3.0346 dB | 3.0346 dB |
| `gain_spread_db` | 3.2022 dB | 3.2022 dB |
| `lo_rf_db` | 30.0000 dB | 30.0107 dB |

The 0.011 dB of the gain and the isolation is the linear interpolation of
a 920 MHz or 915 MHz tone sampled every 20 ps, which reads its amplitude
low by that much. At the benches' 40 ps step the same tests read gain
9.9349 dB against 9.8971 dB and `lo_rf_db` 30.0374 dB against 30 dB, with
IIP3 and IIP2 within 0.001 dB (`python3 -m pytest -q -s
tests/test_mixer_benches.py` on commit 2403bcc).
Linear interpolation passes a tone of frequency f sampled every h at
sinc(f h) squared, which is 0.0387 dB low at 920 MHz and 40 ps, so the
gain reads that much high. The same deck with twice the RF EMF reads IIP3 6.14 dB and
IIP2 6.26 dB below the closed form, so a factor of 2 in the drive fails
the test. One `twotone` run on the stand-in took 0.81 to 1.06 s of one
core in that run.

The floors below come from `python3 -m pytest -q -s
tests/test_mixer_benches.py` on commit 71d06d5, with the floor limit and
the isolation's resolution in place.

| Run | Floor | Result |
| --- | --- | --- |
| `twotone` on `mixer_poly.sp` | -129.16 dBc | figures printed |
| the same, one IF_P sample set to -2.1e+3 V | -1.15 dBc | void |
| `drive` on both leak stand-ins | -216.17 to -215.96 dBc | figures printed |
| `spread` on `mixer_law.sp`, highest point | -202.01 dBc | figures printed |
| `isolation` on `mixer_isolated.sp` | exactly zero, taken as -180 dBm | `lo_rf_db = 167.993474`, `lo_rf_floor_limited = 1` |

## Bias benches

Two benches measure the bias block. `startup` ramps its supply from 0 V and
measures how long each output current takes to settle, and `dc` measures
its delta-VBE, supply current and line regulation at operating points.
The decks are `benches/bias_startup.sp` and `benches/bias_dc.sp`. The post
scripts `python3 -m clarm.measure startup` and `python3 -m clarm.measure dc`
fix the files that each deck must write into the run folder, each by
`wrdata` under `set wr_singlescale` and `set wr_vecnames`.

Both decks find each operating point by source stepping alone and turn off
ngspice's transient fallback with `optran 0 0 1 0 0 0` in `.control`. When
source stepping fails, ngspice would otherwise take the end of a 10 us
transient from zero as the operating point and say so only in a note, and
that end need not be a point that the block holds. Without the fallback the
`op` fails with an error, which voids the run. Keep `.options noopiter
gminsteps=0` beside it, since a `reset` restores the options and drops
optran's first three entries.

Put an ammeter `VIB_NAME`, a 0 V source, in series with the load of each
output `IB_NAME`, so that `i(vib_NAME)` is its current. The scripts find the
outputs in the headers. Run `setscale vdd` after each `op` and before its
`wrdata`, since `wrdata` writes the plot's scale as the first column and the
scale of an op plot is the netlist's first node.

### Start-up bench

| File | Written after | Columns | Rows |
| --- | --- | --- | --- |
| `startup.txt` | `tran` | `time`, `v(vdd)`, then `i(vib_NAME)` for each output | one a time point |
| `startup_live.txt` | `op` at the final supply, then `setscale vdd` | `vdd`, then the same `i(vib_NAME)` in the same order | one |

The script takes the outputs from the header of `startup.txt`. Give the
supply its final value as its dc value and the ramp as its transient, as in
`VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})`, since ngspice-45's `op` takes
the dc value while `tran` starts from the ramp's 0 V.

| Figure | Meaning |
| --- | --- |
| `settle_us` | the largest settle time of the outputs |
| `settle_NAME_us` | the settle time of output `IB_NAME` |

The clock starts where the supply first reaches 90 % of the op's supply. An
output's final value is its last sample, and its settle time runs until it
last enters the band of 2 % around that value, with crossings interpolated
linearly between samples. A settle time is zero where the output is inside
its band at the 90 % point already. The script takes each current in the
direction of its live current from the op, so an ammeter of either sign
works.

The script exits 1 with a one-line reason, so that the run is void, on

- a missing or empty file, a garbled or non-finite value, or a time that does not rise,
- a `startup.txt` without `v(vdd)` as its second column, without an `i(vib_NAME)` column or with another column,
- a `startup_live.txt` whose outputs differ from those of `startup.txt`, or that holds more or fewer than one row,
- a supply that starts at its 90 % level or above, or never reaches it,
- a supply whose last sample lies more than 1 mV from the op's,
- a live current of exactly zero,
- a final current more than 2 % from its live current, which is what a start-up stuck in the zero-current state gives,
- an output that leaves its band in the last half of the time after the 90 % point, or fewer than ten samples there.

The last rule makes the hold at least as long as the settle time, so that a
first-order settle from zero ends within 0.04 % of its true final value and
its last sample serves as the final value.

### DC bench

The deck runs an `op` at the corner's own supply, then one at each supply S
of the line sweep after `alterparam supply = S` and `reset`. Run the
`reset` each time, since in ngspice-45 `alterparam` without it leaves the
supply unchanged. Feed only the bias block from `VDD` and give the loads of
the outputs their own supply, so that `-i(vdd)` is the block's supply
current. Hold a bench node at the circuit's temperature in C with
`BTEMPERATURE temperature 0 V = temper`.

| File | Written after | Columns | Rows |
| --- | --- | --- | --- |
| `dc_point.txt` | `op` at the corner's supply, then `setscale vdd` | `vdd`, `v(xdut.ea)`, `v(xdut.e8)`, `v(temperature)`, `i(vdd)`, then `i(vib_NAME)` for each output | one |
| `dc_1.62.txt`, `dc_1.80.txt`, `dc_1.98.txt` | `alterparam supply = S`, `reset`, `op`, then `setscale vdd` | `vdd`, `i(vdd)`, then the same `i(vib_NAME)` in the same order | one |

| Figure | Meaning |
| --- | --- |
| `dvbe_ratio` | (v(xdut.ea) - v(xdut.e8)) / (k T / q) of `dc_point.txt`, with T = v(temperature) + 273.15 K and k / q = 8.617333262e-5 V/K |
| `idd_ua` | -i(vdd) of `dc_point.txt`, in uA |
| `line_reg_pct` | the largest `line_reg_NAME_pct` of the outputs |
| `line_reg_NAME_pct` | abs(I(1.98 V) - I(1.62 V)) / abs(I(1.80 V)) x 100 of output `IB_NAME` |

The ratio is ln 8 = 2.079 for an ideal 1:8 PNP array at equal currents. The
script also prints notes of the emitters and of each point's supply, supply
current and output currents. It exits 1 with a one-line reason, so that the
run is void, on

- a missing or empty file, a garbled or non-finite value, or a file that holds more or fewer than one row,
- a `dc_point.txt` whose leading columns differ from the table's, or without an `i(vib_NAME)` column,
- a sweep file whose outputs differ from those of `dc_point.txt` in name or order,
- a sweep file whose `vdd` lies more than 1 mV from the supply in its name, which is what a sweep without `reset` gives,
- an output whose current at any of the four points is zero or of the other sign than at 1.80 V, which is what a bias stuck in its zero-current state gives,
- a temperature outside -60 C to 200 C,
- a delta-VBE of zero or below, or a supply current of zero or below.

### Proof of the start-up script

`tests/test_bias_measure.py` writes both files with numpy for currents whose
settle time is known, and runs the deck `tests/cases/benches/startup_rc.sp`
in ngspice. That deck stands in for the bench and the cell together. Its
outputs `IB_REF` and `IB_CASC` are transconductances on RC low-passes of the
supply with time constants of 1 us and 0.5 us, and `IB_CASC` sinks its
current, so that its ammeter reads negative. For a ramp of length T and a
time constant tau, an output that is still outside its band at the ramp's
end settles at T + tau ln(tau / T (1 - exp(-T / tau)) / 0.02) - 0.9 T, and
one that enters its band during the ramp settles where 1 - t / T + tau / T
(1 - exp(-t / tau)) falls to 0.02, less 0.9 T.

The figures below come from `python3 -m pytest -v -s
tests/test_bias_measure.py` on the commit that added the script.

| Case | Closed form | Measured |
| --- | --- | --- |
| numpy, exponential of 1 us from zero, tau ln 50 | 3.912023 us | 3.912023 us |
| numpy, exponential of 1 us from half the final current, tau ln 25 | 3.218876 us | 3.218876 us |
| ngspice, 1 us ramp, `IB_REF` | 3.553348 us | 3.553344 us |
| ngspice, 1 us ramp, `IB_CASC` | 1.636731 us | 1.636723 us |
| ngspice, 100 us ramp, `IB_REF` | 9.000000 us | 9.000000 us |
| ngspice, 100 us ramp, `IB_CASC` | 8.500000 us | 8.500000 us |

The ngspice runs agree within 10 ps on a 5 ns time step. The numpy cases
also place a current 2.1 % off its final value until 3 us, which reads
2.099048 us, the step less the 90 % point less the interpolation inside its
last 1 ns step, and one 1.9 % off, which reads zero.

### Proof of the dc script

`tests/test_bias_dc.py` writes the four files with numpy for figures known
by hand, and runs the deck `tests/cases/benches/bias_dc_stand_in.sp` in
ngspice at 1.62 V and 125 C, the supply and temperature of `ss_hot_low`.
That deck stands in for the bench and the cell together. Its block `XDUT`
feeds 10 uA from `VDD` into a junction diode of one unit at `EA` and one of
eight units at `E8`, and draws the rest of its current through a resistor.
Output `IB_REF` sources 20 uA in parallel with 2.5 Mohm from `VDD` into
10 kohm to ground. Output `IB_CASC` sinks 10 uA, 0.8 uS times v(vdd) and
1 Mohm from 10 kohm to the loads' own 1.8 V supply, so that its ammeter
reads negative. Each node voltage and current then follows in closed form,
the junctions' with the 1e-12 S that ngspice puts across each of them.

The figures below come from `python3 -m pytest -v -s tests/test_bias_dc.py`
on the commit that added the script.

| Case | Closed form | Measured |
| --- | --- | --- |
| numpy, delta-VBE of 51.703999572 mV at 300 K | 2 | 2.000000000 |
| numpy, 9.9, 10 and 10.1 uA | 2 % | 2.000000000 % |
| numpy, the worse of 2.99 % and 3.01 %, in either order | 3.01 % | 3.010000000 % |
| ngspice, `dvbe_ratio` | 2.079440829 | 2.079440829 |
| ngspice, `idd_ua` | 48.665737052 | 48.665737052 |
| ngspice, `line_reg_ref_pct` | 0.694980695 | 0.694980696 |
| ngspice, `line_reg_casc_pct` and `line_reg_pct` | 2.175226586 | 2.175226587 |

The ngspice voltages and currents agree with their closed form within 1e-9
of their value. The closed form of each junction takes ngspice-45's k / q
of 8.6173303e-5 V/K, which lies 3.4e-7 below the script's, so that a deck
reads a ratio of 2.079440829 where ln 8 is 2.079441542. The same deck
without its `reset` writes 1.62 V into `dc_1.80.txt` and voids the run.

`tests/test_bias_dc_fallback.py` runs the real dc bench on the bias block's
schematic at tt. Every point comes from source stepping, and each output's
current at 1.80 V lies within 0.1 % of its last sample in the real startup
bench with the 100 us ramp, so the bench's point is the one that a slow
power-up reaches. The patch `tests/cases/benches/bias_dc_source_stepping_fails.patch`
limits each source-stepping step to two iterations in a copy of the bench,
and the run then fails with ngspice's error and the post script exits 1.
With `bias_dc_transient_fallback.patch` also applied, which takes the
fallback back, the same copy runs to exit 0 on the end of a 10 us transient
from zero. The test holds one output of that point more than 1 % from the
live point, ten times the ramp's agreement. With the 56 um compensation
MiM it read 1.90 % of line regulation against 1.36 %, and `IB_SINKS` 5.22 %
high at 1.80 V (`python3 -m pytest -s tests/test_bias_dc_fallback.py` on the
commit that moved the test to the output currents). On the commit that
added the test, before the MiM doubled, it read 8.38 % against 1.36 %.

## Hand analysis

`clarm.analysis.equations` holds the reference paper's equations and the
square-law relations that the budgets use, as plain functions in SI units.
Each function checks its input and raises ValueError with a one-line reason
for a value that the relation cannot take. You run its tests with
`python3 -m pytest -q tests/test_equations.py`.

| Function | Relation |
| --- | --- |
| `common_mode_ratio` | eq. 1, 3 sigma_Vth / (2 Vov) |
| `leakage_gain`, `lo_slope` | eq. 2, L = 2 Vos / (S T_LO), with S = 2 pi f A of a sine LO |
| `im2_output` | eq. 3, the IM2 output current |
| `degenerated_gm`, `input_resistance` | eq. 6 and eq. 8 |
| `intermediate_noise`, `noise_penalty_db` | eq. 10 to 12, the noise of the intermediate devices |
| `square_law_current`, `square_law_gm`, `square_term_attenuation` | I = k/2 Vov^2, gm = k Vov, the (1 + gm Rs)^3 cut of a degenerated square term |
| `iip3_degenerated_pair` | intercept of a degenerated square-law pair, with a tail or without |
| `cm_im2_current`, `cm_im2_ratio`, `cancellation_current` | the Gm stage's common-mode IM2 current from the square terms of its two paths |
| `conversion_gain_db`, `iip2_dbm` | 2/pi Gm RL of a Gilbert cell, and IIP2 from an IM2 current |
| `available_power_dbm`, `emf_amplitude` | P = Vs^2 / (8 x 50 ohm) |

The noise penalty follows the paper's count by default, one term of eq. 12
for each side, which gives 1.76 dB when g1 = g3 = gq. Eq. 10 and 11 give
each of the four intermediate devices that same term, and counting all four
(`devices=4`) gives 3.01 dB there. The common-mode IM2 ratio compares by
default with a pair of the input devices alone, as eq. 6 and 7 do. A budget
that sizes its plain Gilbert pair for equal gain passes that pair's
square-law coefficient as `reference`.

### Budgets and sizing files

`make sizing` runs `python3 -m clarm.analysis`. It sizes the mixer's Gm
stage at tt and 27 C on the device table, follows the PTAT bias law to the
specification's corners, prints every budget with its margin, and writes
`sizing/mixer.yaml`, `sizing/bias.yaml`, `doc/design_notes/mixer.md` and
`doc/design_notes/bias.md`. Each written file names its generator in its
first line, and `test_analysis_rewrites_the_committed_files` holds the
committed files equal to what the analysis writes. A sizing file's `cells`
are primitive instances that `clarm.sizing` checks, and its `devices` are
the pfet quasi pair and followers, whose primitive form comes with the
mixer. The design notes give the model's limits and every figure.

| Budget | Where you read it |
| --- | --- |
| margin above saturation of every device at every point of the 3 x 3 grid of every section, and the bias core's headroom at 1.62 V, -40 C, ss | mixer notes, bias notes |
| gain over the 3 x 3 grid at tt, ss and ff, and its spread | mixer notes |
| the Gm stage's common-mode square term over a plain Gilbert pair's of equal gm, at most a quarter | mixer notes |
| supply current at ss_hot_low in sign-off and by the card, and at low resistance and 125 C by the card | mixer notes, bias notes for the bias block |
| IIP3 at each corner, IIP2 worst of 40 samples clean and at half the quasi width, IIP2 with fixed offsets | mixer notes |
| gain, IIP3 and IIP2 with fixed offsets of the schematic run at each corner, and its supply current at ss_hot_low, bias included | mixer notes |
| core time of one tt schematic two-tone run at 40 ps, at most 150 s, and the mixer's instance count, at most 650 | mixer notes |

A budget that misses its row stays in the notes as MISSED and has a
`clarm:miss:budget.*` row in `signoff/pending`.

### Operating point and bias scheme

`clarm.analysis.operating` solves the stage's operating point with each
device on its table curve at its own drain voltage, since the short devices
carry far less current near saturation than at the table's old 0.9 V. Each
replica, about 1:16, repeats the fingers of the device that it copies and
has its drain at that device's drain voltage, so that the stage's branch
currents follow the law at every corner. A replica drawn as one wide finger
carried 7 % more quasi current in the `make sizing-check` of commit f2da2b4, since wide
and narrow fingers differ in threshold.

| Gate or node | Set by |
| --- | --- |
| tail node | the LO gates, from a diode-connected switch replica on the tail target, 0.5 V at 27 C |
| input gates | a loop that holds the input replica's drain at the tail target with its share of the input current |
| follower gates | a bias of 0.25 V at 27 C |
| quasi gates | a loop that holds the quasi replica's drain at the tail target, its source on a node that it shares with a follower replica |

The tail target and the follower gate bias come from IB_SWITCH through a
res_xhigh_po string, so both follow absolute temperature. Every current
is a whole multiple of a bias block output (`bias_currents` in
`clarm/analysis/design.py`): the sinks and the follower nodes' sources are
plain mirrors of IB_SINKS with IB_NODE and of IB_SOURCES, and the quasi current is a whole
count of IB_QUASI. The analysis budgets each device's margin above
saturation, 2 / (gm/ID), at every point of the 3 x 3 grid of supply and
temperature at each section, at least 0.15 V.

### Schematic check

The hand model leaves out output resistance, capacitance and the drain
voltage that each device really sees, so every budget stands beside one
schematic run of the same design. You run it with `make sizing-check`
(`python3 -m clarm.study.schematic`), then run `make sizing` again to put
its figures into the design notes.

The check renders the mixer's own template, bias block included, as `make
netlists` does, with every loop and mirror live. It inserts an ammeter in
each branch, and at tt, ss_hot_low and ff_cold_high it runs the operating
point and the real `twotone` bench with `clarm.measure`, once clean and
once with the fixed offsets of the feasibility runs (3 mV in series with
the LO_P gate-bias resistor, which biases one switch of each pair, 2 mV
with the RF_P input gate's and 1 % of the IF_P load in series with it).
Each edit must match exactly one line of the template, or every finger of
its device, so a renamed net stops the check. Its six runs go side by side,
one thread a run. `--corners` and `--step` run fewer corners or another
maximum step.

The kit's res_xhigh_po body turns to a negative resistance some 9 V across
a short unit, and Newton's steps, gmin stepping, source stepping and even a
supply ramp reached points with the tail nodes at -0.5 V or 1.6 V at some
corner. So the check finds the point twice. It first solves the netlist with
every res_xhigh_po a plain resistor of the kit's value at the corner, every
node shunted to ground by 1 Tohm and Newton started from the hand model's
node voltages, and then the real netlist from every node of that point. The
two-tone run and the loop study start from every node of the real point.
It refuses a point
whose tail node lies outside 0.2 V to 0.9 V or whose branch current has the
wrong sign, and a two-tone run whose supply current lies more than 5 % from
the operating point's.

It writes `clarm/analysis/data/schematic.csv`, whose second line names the
sizing file it ran by its SHA-256, with the instance count of each part.
The analysis refuses figures of another sizing file, and then prints the
missing run as a MISSED budget. The tests in `tests/test_schematic.py` run
the tt operating point live and hold the committed currents to it within
0.2 %, hold every branch current of the template within 5 % of the hand
model's at tt and its gain within 1 dB, and hold the template free of any
element other than kit devices and the project's subcircuits.

### Gm-stage study

`make gm-study` (`python3 -m clarm.study.gm_study`) runs each candidate
Gm stage of the mixer on the schematic, and the design notes of the Gm stage
(`doc/design_notes/mixer_gm_stage.md`) hold its tables, the choice and its
reason. The candidates are the PMOS quasi pair of `sizing/mixer.yaml`, the
same with half its quasi fingers, an NMOS quasi pair sized by the hand
analysis, and the plain Gilbert pair at the same differential
transconductance. Each runs under the PTAT law with its input pair from
`diff_pair`, its degeneration and loads from `res_array`, and the quad and
baseband capacitors from their templates.

| Deck | Figures |
| --- | --- |
| stage alone, drains held at the tail target | common-mode rejection at 920 MHz, differential and single-ended transconductance, noise at 905 and 925 MHz, IIP3, 1 MHz common-mode IM2 current, each path's square term |
| stage alone at ss, 1.62 V, -40 C | each device's margin above 2 ID / gm, the room left for the node's source |
| `benches/spread.sp` with the quad and loads | the 3 x 3 gain grid and its spread |
| `benches/twotone.sp` with fixed offsets | gain, IIP3, IIP2 |
| operating point at ss_hot_low | the whole mixer's current in sign-off and by the card |

The study runs 45 decks, one thread each, side by side on the cores, and
writes `clarm/analysis/data/gm_study.csv`, tied to the sizing file by its
SHA-256. `tests/test_gm_study.py` runs the stage deck on a behavioural
stand-in and holds each figure to its closed form, and compares the hand
model's square term of each path with the committed simulation. When you
change the hand model alone, `python3 -m clarm.study.gm_study --hand-only`
writes the hand column anew and keeps the simulation column.

## Bias block

The bias block is a delta-VBE PTAT reference on the 1:8 `pnp_array` of
3.40 um units. Its cascoded pfet sources from `cascode_mirror` feed the
single emitter E1 and, through the res_xhigh_po resistor of `res_array`,
the eight emitters E8, each branch through one resistor of a matched lift
pair of twice the PTAT resistor. A two-stage amplifier holds the two lifted
branch tops SA and SB equal, so the PTAT resistor carries kT/q ln 8 and the
branch current of 10 uA at 27 C is PTAT. The lift raises the amplifier's
input by twice delta-VBE, so that its tail stays saturated at 125 C, where
VEB is lowest. Its first stage is an nfet_01v8_lvt pair of 64 um by 2 um
with an lvt pfet mirror load, which works from 0.71 V to 0.94 V of input.
Its second stage is an lvt pfet at the load's voltage, so that the
amplifier's systematic offset does not follow the supply, into an nfet
mirror that pulls on a pfet diode whose gate is the sources' gate. No
diode-connected pfet sits above an emitter. A weak pfet holds the start-up
node high until the amplifier's tail mirror conducts, and that node pulls
the sources' gate down from the zero-current state. The pfet cascodes take
their gates on VSS, since a self-biased cascode gate held a second
zero-current state in a supply ramp. IB_SWITCH and IB_NODE come from a
plain pfet `mirror` and the sunk outputs from a plain nfet `mirror` of 8 um
gates, since their loads leave no room for a cascode at 1.62 V.

`make netlists` renders the block from `sizing/bias.yaml` and
`templates/bias.spice.j2` into `build/netlist/bias.spice`, with its cells'
subcircuits ahead of it. The template lists each of the block's own
transistors finger by finger, with the dummy gates that end each island, as
the layout draws them.

| Port | Direction | Current at 27 C | Load in the mixer |
| --- | --- | --- | --- |
| VDD, VSS | supply | | |
| IB_SINKS | sourced | 20 uA | reference of the sink mirror, with IB_NODE |
| IB_INPUT | sourced | 20 uA | drain of the input replica |
| IB_NODE | sourced | 60 uA | reference of the sink mirror, with IB_SINKS |
| IB_SWITCH | sourced | 10 uA | diode-connected switch replica, the LO bias, and the tail string |
| IB_SOURCES | sunk | 120 uA | reference of the mirror of the follower nodes and the replica node |
| IB_QUASI | sunk | 20 uA | drain of the quasi replica |

Each output is a whole multiple of the branch current (`BIAS_OUTPUTS` in
`clarm/analysis/design.py`), so the mixer's replica shares and mirror
ratios take the nearest whole multiple. The block gives no voltage: the
mixer makes its tail target and follower gate bias from IB_SWITCH. The dc
bench still loads IB_NODE as the replica node that it fed before the mixer's
template, which `signoff/pending` lists.

### Layout

`make layouts` draws the block from the same sizing file into
`build/gds/bias.gds` and `build/lef/bias.lef` (`clarm/layout/bias.py`). The
cell `bias` places fourteen cells, each inside its own p-tap ring, in two
rows about a routing channel, and closes one outer p-tap ring on VSS around
them. It owns no device itself.

| Cell | Holds | Row |
| --- | --- | --- |
| `bias_outputs`, `bias_sources` | the cascoded pfet mirrors on G, `cascode_mirror` | lower, upper |
| `bias_taps` | the plain pfet mirror of IB_SWITCH and IB_NODE on G, `mirror` | lower |
| `bias_sinks` | the plain nfet sinks, `mirror` | lower |
| `bias_pnp`, `bias_resistor`, `bias_lift` | the 1:8 PNP array, the PTAT resistor pair and the lift pair | upper |
| `bias_amplifier` | the lvt input pair, A B B A | upper |
| `bias_load` | the lvt pfet load pair and the second stage's pfet | upper |
| `bias_mirrors` | the tail pair, the second stage's nfet mirror and the start-up sense device | upper |
| `bias_compensation` | the 56 um MiM from Y to VDD | upper |
| `bias_gate_diode`, `bias_start`, `bias_start_pull` | one device each | lower |

Every net between cells has one metal 3 track in the channel, 2 um wide for
VDD and VSS and 0.6 um for the others. Each port of a cell leaves its bus
through a via 3 on a metal 4 column of its own x and runs to its net's
track, so no two columns meet. E1 of the PNP array rises over the array's
top ring and steps right before it turns down, since E8 leaves the array's
bottom at the same x. Metal 1 rails along both rows join the cells' rings
to the outer ring, the VSS track reaches the outer ring's sides, and a metal
2 strap ties the array's base to its own ring. The ports are labelled on
their tracks, VSS on the outer ring.

`make check` holds every cell to the layout checker. The primitives declare
their groups under `cells:` of the sizing file, and the block's own cells
under `layout:`, where a device without a partner (the start-up devices, the
gate diode, the second stage's pfet and the compensation MiM) is a single.

### Sign-off

`signoff run signoff/bias.toml` runs DRC, LVS, the LEF check and extraction
on the block, and its two benches on the extracted netlist. The `dc` bench
(`benches/bias_dc.sp`) loads IB_SINKS, IB_INPUT and IB_QUASI as the mixer
does and the three outputs of the table otherwise. It runs the operating
point at the corner's supply and at 1.62, 1.80 and 1.98 V, and the
`startup` bench (`benches/bias_startup.sp`) ramps the supply in 1 us
and in 100 us. Both find each operating point by source stepping from 0 V,
as the supply ramp does, and the startup bench integrates with Gear's
method, since the trapezoidal rule rang by 2 % from step to step on one
output after it had settled.

| Output | Bench's load | Mixer's load |
| --- | --- | --- |
| IB_SOURCES | pfet diode of 40 um by 0.5 um | the sources' mirror reference, two fingers of 5 um by 0.5 um |
| IB_SWITCH | nfet diode on a fixed 0.5 V | the switch replica on the PTAT tail string |
| IB_NODE | pfet follower with its gate at 0.25 V | the sinks' reference, an nfet diode |

`tests/test_bias_block.py` runs the dc bench at tt
on the schematic and holds the branch current within 5 % of kT/q ln 8 over
the drawn resistor, and each output within 2 % of its ratio.

The extraction holds capacitance alone in CI. With wire resistance it holds
35,925 resistors and the run takes some 13 minutes on 3 cores, so you run
it outside CI as `signoff run build/bias_rc.toml -D parasitics=rc -j 3`,
where `build/bias_rc.toml` holds the line `patience = 4` and then
`signoff/bias.toml`.

The last line of both runs is SIGNOFF PASS. The C figures come from the
`.ci/run` of the commit that moved the dc bench's fallback test to the
output currents, 59 s on 8 cores. The RC figures come from the run above on
the same commit, 793 s on 3 cores.

| Row | Limit | C extraction | RC extraction |
| --- | --- | --- | --- |
| `dvbe_ratio` | 1.975 to 2.183 | 2.1141 to 2.1350 | 2.1144 to 2.1350 |
| `dvbe_ratio_mc`, 40 samples at tt | 1.975 to 2.183 | 2.0965 to 2.1494 | 2.0966 to 2.1495 |
| `line_regulation` | at most 3 % | 1.0927 to 1.7565 %, worst at ff_cold_high | 1.1077 to 1.7679 %, worst at ff_cold_high |
| `supply_current` | at most 500 uA | 188.57 to 240.07 uA, worst at ss_hot_low | 187.46 to 238.94 uA, worst at ss_hot_low |
| `startup` | at most 10 us | 3.3826 us at ss_hot_low, 1 us ramp | 3.4077 us at ss_hot_low, 1 us ramp |
| DRC, LVS, LEF | clean | clean, 74,241 um2 | clean |

The line regulation and start-up figures hold for the bench's loads only.
With the mixer's own loads the IB_SOURCES sink leaves saturation at 1.62 V,
so the outputs' line regulation fails the 3 % row at the three corners, and
start-up after the 100 us ramp takes longer. No study of the project runs
the bias's supply sweep or start-up in the mixer's loads yet.

Every dc point of both runs came from source stepping, since the bench
voids a run whose point source stepping cannot reach. Line regulation
rose from about 1.2 % to 1.76 % at ff_cold_high when the IB_SOURCES sink
lost its cascode. The 1.764 % at tt with wire resistance that this README
gave before came from a run whose tt point fell back to ngspice's
transient operating point. The bias's design notes say what such a point
was.

The ratio of the two core branches' currents sets delta-VBE, so the spread
of `dvbe_ratio_mc` comes from the pfet sources' mismatch and not from the
amplifier's offset. The sources' gate mirrors are drawn in fingers of 4 um
by 2 um for that reason. With fingers of 2 um by 1 um the same 40 samples
of a sign-off run on the schematic, outside CI, spread from 2.0465 to 2.1719, and in a sign-off run of the first layout,
outside CI, one sample of its capacitance extraction reached 2.1891, past
the limit.

`python3 -m clarm.study.bias_crossings` runs the dc and startup benches
on the schematic at six crossings of devices, resistors and temperature at
1.62 V, outside CI, and writes `clarm/analysis/data/bias_crossings.csv`.
`make sizing` puts its table into the bias's design notes, and
`tests/test_bias_crossings.py` holds every crossing to the rows.

`python3 -m clarm.study.bias_tc` runs both benches on the capacitance
extraction with each res_xhigh_po a plain resistor of the card's tc1 and
tc2, at the three corners and at the current budget's two extremes of
resistance, outside CI. `doc/design_notes/bias_tc.md` gives the figures.
There the bias draws at most 407.24 uA, and its line regulation reaches
2.282 % at low resistance and 125 C, within the row.

`python3 -m clarm.study.bias_loop` breaks the amplifier's loop at G on
the schematic and measures its loop gain at the three corners and the six
crossings. `doc/design_notes/bias_loop.md` gives the method and the
figures, and `tests/test_bias_loop.py` holds every point to 45 degrees of
phase margin.

## Mixer block

The mixer is a Gilbert cell whose Gm stage is the common-mode remover of
the Amirkabir paper, in the PMOS form that the Gm-stage study chose. `make
netlists` renders it from `sizing/mixer.yaml` and `templates/mixer.spice.j2`
into `build/netlist/mixer.spice`, after the bias block and the mixer's
cells. It has no layout yet.

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 V to 1.98 V |
| RF_P, RF_N | input | RF, AC-coupled on chip through 2 pF MiMs |
| LO_P, LO_N | input | LO, AC-coupled on chip through 2 pF MiMs |
| IF_P, IF_N | output | zero-IF baseband, differential |

Every figure of the project is taken with IF_P and IF_N unloaded, as into a
high-impedance input. Each pin's source resistance is its 845.5 ohm load, so
a resistive load R from each pin to ground lowers the gain by about
20 log(R / (R + 845.5 ohm)).

| Part | Built from |
| --- | --- |
| input pair, degenerated | `diff_pair` and a `res_array` of 4 parallel units a side |
| quasi devices and followers | kit pfets, finger by finger, each side's pair in an n-well on its node S |
| switch quad, loads, baseband capacitors | `switch_quad`, `res_array`, `mim_array` |
| sinks of the tail nodes, sources of the nodes S and the replica node | plain `mirror`s, 2:2 of IB_SINKS and IB_NODE, 8:8:1 of IB_SOURCES |
| RF and LO coupling, loop holds | cap_mim_m3_1 |
| gate-bias resistors, tail string | res_xhigh_po of 0.69 um |
| bias | the bias block, as a subcircuit |

Every bias comes from the bias block, and the block needs no voltage
output. IB_SWITCH flows through a diode-connected switch replica into a
string of two 25 kohm res_xhigh_po units. The string's top is the tail
target, 0.5 V at 27 C, and its middle the follower gate bias. Both follow
absolute temperature, since the string carries a PTAT current of the same
resistor kind. The replica's gate biases the LO gates, so the tail nodes
sit near the tail target.

IB_INPUT feeds the input gate bias, which is the drain of a cascode on the
LO bias above the one-finger input replica and its 2 kohm. The cascode runs
at the switch replica's current density, so it holds the replica's drain at
the tail target, and the two devices form a loop that drives the input
gates. A third output of the sources' mirror, 1:8 of a node S, feeds a node
with the follower replica and the quasi replica, so that the replica node
follows the nodes S through the same mirror, and IB_QUASI sinks from the
quasi replica's drain. A pfet lvt amplifier
compares that drain with the mean of the two tail nodes and drives the
quasi gates, whose 4 pF MiM sets the loop's dominant pole. IB_SINKS and
IB_NODE feed the sinks' reference together, and each sink is 1:2 of it. The
sinks and the node sources are plain mirrors, since the cascoded forms kept 0.134 V
and 0.080 V above saturation against the 0.15 V that the analysis asks for.

`python3 -m clarm.study.mixer_loops` breaks each loop with Tian's probe,
the input loop at B1 and the quasi loop at BQ, and runs both AC injections
at the three corners with the LO at rest. It breaks the quasi loop at BQ,
since the quasi devices close a second loop through the tail nodes into the
amplifier, which is positive and which a break at the replica's drain
would leave closed. It writes `clarm/analysis/data/mixer_loops.csv`, and
`tests/test_mixer_loops.py` holds every loop to 45 degrees and one loop at
tt to a live run.

The mixer's design notes give the instance count of each part, the
schematic figures and the loops at the three corners and the core time of
one two-tone run. The whole mixer holds 754 instances against the budget of
650, and one tt two-tone run takes 230.4 s of a core against 150 s, which
`signoff/pending` lists with the other misses.

## Layout

| Path | Contents |
| --- | --- |
| `clarm/analysis/` | the hand model: the paper's equations, the device table with its generator and lookup, the operating point, the budgets and the writers of the sizing files and design notes |
| `clarm/study/` | simulation studies outside CI: the schematic check, the Gm-stage study, the mixer's loops, and the bias's crossings, loop and resistor study, each writing its results file into `clarm/analysis/data/` |
| `clarm/results.py` | the reader of the studies' results files, through which the hand model takes their figures as data |
| `clarm/netlist/` | template rendering and the count of a netlist's kit instances |
| `clarm/layout/` | Magic Tcl writer, rule values, one module per primitive, the primitives' dispatcher, the bias block's cell and its own devices' cells, and the build |
| `clarm/check/` | layout checker of matched groups and guard rings |
| `clarm/measure/` | figures of the mixer benches and the bias's start-up and dc benches from their files |
| `clarm/sizing.py` | sizing file reader and its checks |
| `templates/` | SPICE templates of the primitives, of the bias block and of the mixer |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | configurations, the copied locked limits, the pending list |
| `tests/` | pytest files, with `cases/` (the checker's small layouts among them) and `faults/` |
| `doc/` | design review table |
| `build/` | everything generated, not committed |

Imports run one way. The studies import the hand model, the generators and
`clarm.results`, and the hand model reads the studies' results files through
`clarm.results` alone. `clarm.layout.build` imports the bias block's
generator, which imports the primitives' dispatcher `clarm.layout.primitives`,
and no module imports the build.
