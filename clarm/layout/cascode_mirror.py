"""Cascoded current mirrors."""

from clarm.layout.magic import LayoutError


def cascode_mirror(name, polarity, width, length, fingers, ratios):
    """Draw a cascoded mirror; sizes in nanometres."""
    raise LayoutError(f"cell {name}: cascode_mirror is not drawn yet")
