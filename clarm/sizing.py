"""Sizing file reader."""

import re
from pathlib import Path

import yaml

KITS = ("sky130A",)


class SizingError(Exception):
    """A sizing file that cannot be used, with a one-line reason."""


def _number(low, high):
    return {"kind": "number", "min": low, "max": high}


def _count(low, high, step=1):
    return {"kind": "count", "min": low, "max": high, "step": step}


def _choice(*values, default=None):
    return {"kind": "choice", "values": values, "default": default}


def _counts(longest, low, high):
    return {"kind": "counts", "longest": longest, "min": low, "max": high}


# Keys of each primitive with the sizes its generator accepts (um)
TRANSISTOR = {
    "finger_width": _number(0.42, 5.0),
    "length": _number(0.15, 1.0),
    "fingers": _count(1, 16),
}
SCHEMA = {
    # A pair is nfet unless its entry says polarity p, the mixer's pfet quasi
    # pair and followers, whose layout the generator does not draw yet
    "diff_pair": dict(TRANSISTOR, common=_choice("source", "gate"), polarity=_choice("n", "p", default="n")),
    "switch_quad": dict(TRANSISTOR),
    "guard_ring": {
        "nwell": _choice(False, True),
        "width": _number(1.0, 300.0),
        "height": _number(1.0, 300.0),
    },
    # fingers is the reference's count, and each output has ratio times as many.
    # A mirror's gates may be 2 um long, for the bias's low-mismatch sources
    "cascode_mirror": dict(TRANSISTOR, polarity=_choice("n", "p"), length=_number(0.15, 2.0),
                           fingers=_count(2, 8, step=2), ratios=_counts(3, 1, 8)),
    # A plain mirror without cascodes, for outputs whose voltage leaves no room
    # for a cascode. Its gates may be 4 um long, for the output resistance
    "mirror": dict(TRANSISTOR, polarity=_choice("n", "p"), length=_number(0.15, 8.0),
                   fingers=_count(2, 8, step=2), ratios=_counts(3, 1, 8)),
    # Widths are the kit's fixed res_xhigh_po widths; units counts one resistor's units.
    # unit_length is the model's l, 160 nm longer than the drawn body, whose
    # uhrpoly must stay 350 nm wide and long
    "res_array": {
        "unit_width": _choice(0.35, 0.69, 1.41, 2.85, 5.73),
        "unit_length": _number(0.51, 40.0),
        "resistors": _count(2, 4),
        "units": _count(2, 8, step=2),
        "connection": _choice("series", "parallel"),
    },
    # unit_side is the side of each square capm unit; array_side counts the
    # active units along each side of the array, inside its ring of dummies
    "mim_array": {
        "unit_side": _number(2.0, 10.0),
        "array_side": _count(4, 8, step=4),
        "capacitors": _count(2, 4),
    },
    # Nine pnp_05v5_W3p40L3p40 units in one or two rings of dummies; unit_gap is
    # the space between neighbouring wells, at least nwell.2a
    "pnp_array": {
        "dummy_rings": _count(1, 2),
        "unit_gap": _number(1.27, 4.0),
    },
}


def check_value(cell, key, value, rule):
    """Check one value against its rule; return it."""
    if rule["kind"] == "counts":
        if not isinstance(value, list) or not 1 <= len(value) <= rule["longest"]:
            raise SizingError(f"cell {cell}: key {key} is {value!r}, not a list of 1 to {rule['longest']} whole numbers")
        count = _count(rule["min"], rule["max"])
        return [check_value(cell, key, item, count) for item in value]
    if rule["kind"] == "choice":
        if value not in rule["values"]:
            raise SizingError(f"cell {cell}: key {key} is {value!r}, expected one of {list(rule['values'])}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"cell {cell}: key {key} is {value!r}, not a number")
    if rule["kind"] == "count" and not isinstance(value, int):
        raise SizingError(f"cell {cell}: key {key} is {value!r}, not a whole number")
    if value < rule["min"]:
        raise SizingError(f"cell {cell}: key {key} is {value}, below the kit's minimum of {rule['min']}")
    if value > rule["max"]:
        raise SizingError(f"cell {cell}: key {key} is {value}, above the generator's maximum of {rule['max']}")
    if rule["kind"] == "count" and value % rule["step"]:
        raise SizingError(f"cell {cell}: key {key} is {value}, not a multiple of {rule['step']}")
    if rule["kind"] == "number" and abs(round(value * 200) - value * 200) > 1e-6:
        raise SizingError(f"cell {cell}: key {key} is {value}, off the 5 nm grid")
    return value


# Terminals that declare a matched group's member, by device kind, and the form of a net name
KIND_TERMINALS = {
    "transistor": ("gate", "source", "drain"),
    "resistor": ("plus", "minus"),
    "capacitor": ("top", "bottom"),
    "bipolar": ("emitter", "base", "collector"),
}
TERMINALS = tuple(terminal for terminals in KIND_TERMINALS.values() for terminal in terminals)
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def member_kind(member):
    """The device kind whose terminals a member names, or '' for a member that names none or several."""
    kinds = [kind for kind, keys in KIND_TERMINALS.items() if set(member) <= set(keys)]
    return kinds[0] if len(kinds) == 1 else ""


def check_member(where, member):
    """Check one member's map of terminals to nets; return a copy. where names the member in errors."""
    if not isinstance(member, dict) or not member:
        raise SizingError(f"{where} {member!r} is not a mapping of terminals to nets")
    unknown = sorted(str(key) for key in set(member) - set(TERMINALS))
    if unknown:
        raise SizingError(f"{where} {member} has key {unknown[0]}, not one of {list(TERMINALS)}")
    mixed = [f"{kind} terminals {', '.join(sorted(set(member) & set(keys)))}"
             for kind, keys in KIND_TERMINALS.items() if set(member) & set(keys)]
    if len(mixed) > 1:
        raise SizingError(f"{where} {member} mixes {' and '.join(mixed)}")
    for terminal, net in member.items():
        if not isinstance(net, str) or not NET_NAME.fullmatch(net):
            raise SizingError(f"{where} {member} names {terminal} {net!r}, not a net name")
    return dict(member)


def check_groups(cell, groups):
    """Check a cell's matched-group declarations; return {group: [member]}.

    Each group lists two or more members of one device kind. A transistor
    member maps one to three of gate, source and drain to the net names of
    its terminals, a resistor member one or both of plus and minus, a
    capacitor member top and optionally bottom, and a bipolar member
    emitter and optionally base and collector.
    """
    if not isinstance(groups, dict) or not groups:
        raise SizingError(f"cell {cell}: key groups is not a mapping of groups")
    checked = {}
    for group, members in groups.items():
        where = f"cell {cell}: group {group}"
        if not isinstance(group, str) or not NET_NAME.fullmatch(group):
            raise SizingError(f"cell {cell}: group name {group!r} is not a plain name")
        if not isinstance(members, list) or len(members) < 2:
            raise SizingError(f"{where} needs a list of two or more members")
        found = []
        for member in members:
            member = check_member(f"{where}: member", member)
            if member in found:
                raise SizingError(f"{where}: member {member} is listed twice")
            found.append(member)
        kinds = [kind for kind in KIND_TERMINALS if kind in {member_kind(member) for member in found}]
        if len(kinds) > 1:
            raise SizingError(f"{where} mixes {' and '.join(kinds)} members")
        checked[group] = found
    return checked


def check_singles(cell, singles):
    """Check a cell's single-device declarations; return {single: member}.

    A single is one device that matches nothing, such as a start-up device,
    named by a plain name and declared by one member of the form a group's
    members take. The checker requires it to match exactly one device.
    """
    if not isinstance(singles, dict) or not singles:
        raise SizingError(f"cell {cell}: key singles is not a mapping of singles")
    checked = {}
    for single, member in singles.items():
        if not isinstance(single, str) or not NET_NAME.fullmatch(single):
            raise SizingError(f"cell {cell}: single name {single!r} is not a plain name")
        checked[single] = check_member(f"cell {cell}: single {single}", member)
    return checked


# Keys of a cell's declarations to the layout checker
DECLARATIONS = {"groups": check_groups, "singles": check_singles}


def check_declarations(cell, entry):
    """Check a cell's groups and singles; return {"groups": {...}, "singles": {...}}.

    The entry holds groups, singles or both, and nothing else. The missing
    one comes back empty.
    """
    if not isinstance(entry, dict) or not entry:
        raise SizingError(f"cell {cell}: entry is not a mapping of groups and singles")
    unknown = sorted(str(key) for key in set(entry) - set(DECLARATIONS))
    if unknown:
        raise SizingError(f"cell {cell}: key {unknown[0]} is not one of {list(DECLARATIONS)}")
    return {key: check(cell, entry[key]) if key in entry else {} for key, check in DECLARATIONS.items()}


def check_layout(layout, cells):
    """Check a block's layout key; return {cell: {"groups": {...}, "singles": {...}}}.

    layout declares the groups and singles of the block's own cells, in the
    form of a declaration file's cells key. A cell of the sizing file's
    cells key declares its groups there, so it may not stand here too.
    """
    if not isinstance(layout, dict) or not layout:
        raise SizingError("key layout is not a mapping of cells")
    checked = {}
    for cell, entry in layout.items():
        if not isinstance(cell, str) or not NET_NAME.fullmatch(cell):
            raise SizingError(f"key layout: cell name {cell!r} is not a plain name")
        if cell in cells:
            raise SizingError(f"key layout: cell {cell} is also under key cells, where its groups belong")
        try:
            checked[cell] = check_declarations(cell, entry)
        except SizingError as error:
            raise SizingError(f"key layout: {error}") from error
    return checked


def check_cell(cell, entry):
    """Check one cell's entry; return a dict with its primitive and sizes."""
    if not isinstance(entry, dict):
        raise SizingError(f"cell {cell}: entry is not a mapping")
    primitive = entry.get("primitive")
    if primitive is None:
        raise SizingError(f"cell {cell}: key primitive is missing")
    if primitive not in SCHEMA:
        raise SizingError(f"cell {cell}: key primitive is {primitive!r}, not one of {sorted(SCHEMA)}")
    schema = SCHEMA[primitive]
    unknown = sorted(set(entry) - set(schema) - {"primitive", "groups"})
    if unknown:
        raise SizingError(f"cell {cell}: key {unknown[0]} is not a key of {primitive}")
    checked = {"primitive": primitive}
    for key, rule in schema.items():
        if key not in entry and rule.get("default") is not None:
            checked[key] = rule["default"]
            continue
        if key not in entry:
            raise SizingError(f"cell {cell}: key {key} is missing")
        checked[key] = check_value(cell, key, entry[key], rule)

    # Refuse a mirror whose units have no symmetric order
    if primitive in ("cascode_mirror", "mirror"):
        units = [checked["fingers"] // 2 * ratio for ratio in checked["ratios"]]
        odd = [ratio for ratio, count in zip(checked["ratios"], units) if count % 2]
        if (checked["fingers"] // 2 - 1) % 2 + len(odd) > 1:
            raise SizingError(f"cell {cell}: key ratios {checked['ratios']} with {checked['fingers']} fingers"
                              " leaves two devices with an odd count of two-finger units, which no symmetric row holds")

    # Refuse a MiM array whose units split into no common-centroid capacitors
    if primitive == "mim_array" and checked["capacitors"] % 2:
        raise SizingError(f"cell {cell}: key capacitors is {checked['capacitors']}, an odd count, which no"
                          " common-centroid split holds, since each capacitor pairs with its image under a half turn")

    # Keep the matched groups that the layout checker proves
    if "groups" in entry:
        checked["groups"] = check_groups(cell, entry["groups"])
    return checked


def read_yaml(path, kind):
    """Read a YAML file; raise SizingError naming the kind of file when it is missing or garbled."""
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError as error:
        raise SizingError(f"{kind} {path} not found") from error
    except yaml.YAMLError as error:
        reason = str(error).splitlines()[0]
        raise SizingError(f"{kind} {path} is not YAML: {reason}") from error


def read_sizing(path):
    """Read a sizing file and check its kit and the form of its cells; return the document."""
    data = read_yaml(path, "sizing file")
    if not isinstance(data, dict):
        raise SizingError(f"sizing file {path}: not a mapping")
    kit = data.get("kit")
    if kit is None:
        raise SizingError(f"sizing file {path}: key kit is missing")
    if kit not in KITS:
        raise SizingError(f"sizing file {path}: key kit is {kit!r}, not a kit on this machine ({', '.join(KITS)})")
    cells = data.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise SizingError(f"sizing file {path}: key cells is missing or empty")
    return data


def layout_of(path, data):
    """The checked layout key of a sizing document, or {} where it has none."""
    if "layout" not in data:
        return {}
    try:
        return check_layout(data["layout"], data["cells"])
    except SizingError as error:
        raise SizingError(f"sizing file {path}: {error}") from error


def load(path):
    """Read and check a sizing file; return {cell: sizes}.

    Each key is checked against its primitive's schema and the kit's limits,
    and the first fault stops the reader with one line naming cell and key.
    A cell may declare its matched groups under the key groups. The key
    layout is checked too, so that every reader refuses a garbled one, and
    other top-level keys are left to their own readers.
    """
    path = Path(path)
    data = read_sizing(path)
    checked = {cell: check_cell(cell, entry) for cell, entry in data["cells"].items()}
    layout_of(path, data)
    return checked


def load_layout(path):
    """Read a sizing file's layout key; return {cell: {"groups": {...}, "singles": {...}}}.

    A file without the key gives {}.
    """
    path = Path(path)
    return layout_of(path, read_sizing(path))
