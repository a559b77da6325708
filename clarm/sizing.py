"""Sizing file reader."""

from pathlib import Path

import yaml

KITS = ("sky130A",)


class SizingError(Exception):
    """A sizing file that cannot be used, with a one-line reason."""


def _number(low, high):
    return {"kind": "number", "min": low, "max": high}


def _count(low, high):
    return {"kind": "count", "min": low, "max": high}


def _choice(*values):
    return {"kind": "choice", "values": values}


# Keys of each primitive with the sizes its generator accepts (um)
TRANSISTOR = {
    "finger_width": _number(0.42, 5.0),
    "length": _number(0.15, 1.0),
    "fingers": _count(1, 16),
}
SCHEMA = {
    "diff_pair": dict(TRANSISTOR, common=_choice("source", "gate")),
    "switch_quad": dict(TRANSISTOR),
    "guard_ring": {
        "nwell": _choice(False, True),
        "width": _number(1.0, 300.0),
        "height": _number(1.0, 300.0),
    },
}


def check_value(cell, key, value, rule):
    """Check one value against its rule; return it."""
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
    if rule["kind"] == "number" and abs(round(value * 200) - value * 200) > 1e-6:
        raise SizingError(f"cell {cell}: key {key} is {value}, off the 5 nm grid")
    return value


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
    unknown = sorted(set(entry) - set(schema) - {"primitive"})
    if unknown:
        raise SizingError(f"cell {cell}: key {unknown[0]} is not a key of {primitive}")
    checked = {"primitive": primitive}
    for key, rule in schema.items():
        if key not in entry:
            raise SizingError(f"cell {cell}: key {key} is missing")
        checked[key] = check_value(cell, key, entry[key], rule)
    return checked


def load(path):
    """Read and check a sizing file; return {cell: sizes}.

    Each key is checked against its primitive's schema and the kit's limits,
    and the first fault stops the reader with one line naming cell and key.
    """
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError as error:
        raise SizingError(f"sizing file {path} not found") from error
    except yaml.YAMLError as error:
        reason = str(error).splitlines()[0]
        raise SizingError(f"sizing file {path} is not YAML: {reason}") from error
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
    return {cell: check_cell(cell, entry) for cell, entry in cells.items()}
