"""Primitive generators by name.

generate() dispatches one cell of a sizing file to the generator of its
primitive and returns the cell's Layout. A block's generator imports it to
draw the primitives that it places, and the build imports it for cells
drawn alone.
"""

from clarm.layout.cascode_mirror import cascode_mirror
from clarm.layout.diff_pair import diff_pair
from clarm.layout.guard_ring import guard_ring
from clarm.layout.magic import LayoutError
from clarm.layout.mim_array import mim_array
from clarm.layout.mirror import mirror
from clarm.layout.pnp_array import pnp_array
from clarm.layout.res_array import res_array
from clarm.layout.switch_quad import switch_quad


def nm(micrometres):
    """Convert a size in micrometres to whole nanometres."""
    return int(round(micrometres * 1000))


def generate(cell, sizes):
    """Return the Layout of one cell from its sizes."""
    primitive = sizes["primitive"]
    if primitive == "diff_pair":
        if sizes["polarity"] != "n":
            raise LayoutError("the generator draws nfet pairs only; a pfet pair is drawn with the mixer's layout")
        return diff_pair(cell, sizes["common"], nm(sizes["finger_width"]), nm(sizes["length"]),
                         sizes["fingers"])
    if primitive == "switch_quad":
        return switch_quad(cell, nm(sizes["finger_width"]), nm(sizes["length"]), sizes["fingers"])
    if primitive == "guard_ring":
        return guard_ring(cell, nm(sizes["width"]), nm(sizes["height"]), sizes["nwell"])
    if primitive == "cascode_mirror":
        return cascode_mirror(cell, sizes["polarity"], nm(sizes["finger_width"]), nm(sizes["length"]),
                              sizes["fingers"], sizes["ratios"])
    if primitive == "mirror":
        return mirror(cell, sizes["polarity"], nm(sizes["finger_width"]), nm(sizes["length"]),
                      sizes["fingers"], sizes["ratios"])
    if primitive == "res_array":
        return res_array(cell, nm(sizes["unit_width"]), nm(sizes["unit_length"]), sizes["resistors"],
                         sizes["units"], sizes["connection"])
    if primitive == "pnp_array":
        return pnp_array(cell, sizes["dummy_rings"], nm(sizes["unit_gap"]))
    if primitive == "mim_array":
        return mim_array(cell, nm(sizes["unit_side"]), sizes["array_side"], sizes["capacitors"])
    raise LayoutError(f"cell {cell}: no generator for primitive {primitive}")
