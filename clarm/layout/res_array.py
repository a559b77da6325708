"""Interdigitated res_xhigh_po arrays."""

from clarm.layout.magic import LayoutError


def res_array(name, unit_width, unit_length, resistors, units, connection):
    """Draw a row of res_xhigh_po units; sizes in nanometres."""
    raise LayoutError(f"cell {name}: res_array is not drawn yet")
