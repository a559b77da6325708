"""Render schematic netlists.

Each primitive has a Jinja2 SPICE template in templates/. The renderer reads
the sizing file, fills the template with the cell's sizes in micrometres and
writes build/netlist/CELL.spice. A sizing file that names a block with a
template of its own, such as templates/bias.spice.j2, also gives
build/netlist/BLOCK.spice: the blocks that it places, named under its key
blocks, then its cells, then the block itself.
"""

import sys
from pathlib import Path

import jinja2

from clarm import sizing

ROOT = Path(__file__).resolve().parents[2]


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def context(cell, sizes):
    """Template values of one cell."""
    values = dict(sizes, cell=cell)
    if "finger_width" in sizes:
        values["w"] = f"{sizes['finger_width']:g}"
        values["l"] = f"{sizes['length']:g}"
    if "unit_width" in sizes:
        values["w"] = f"{sizes['unit_width']:g}"
        values["l"] = f"{sizes['unit_length']:g}"

        # Name the model by its width, as in sky130_fd_pr__res_xhigh_po_5p73
        values["model_width"] = f"{sizes['unit_width']:.2f}".replace(".", "p")
    if "unit_side" in sizes:
        values["w"] = f"{sizes['unit_side']:g}"

        # Share the active units among the capacitors and count the dummy ring
        side = sizes["array_side"]
        values["units"] = side * side // sizes["capacitors"]
        values["dummies"] = 4 * side + 4
    return values


def render(cell, sizes, env=None):
    env = env or environment()
    template = env.get_template(f"{sizes['primitive']}.spice.j2")
    return template.render(**context(cell, sizes)).rstrip() + "\n"


def render_block(document, cells, env=None):
    """The netlist of a block: its cells' subcircuits, then the block's own from its template."""
    env = env or environment()
    block = document["block"]
    try:
        template = env.get_template(f"{block}.spice.j2")
    except jinja2.TemplateNotFound:
        return None
    text = "".join(render_inner(name, env) for name in document.get("blocks", []))
    text += "".join(render(cell, sizes, env) for cell, sizes in cells.items())
    return text + template.render(**document).rstrip() + "\n"


def render_inner(block, env):
    """The netlist of a block that another block places, from its own sizing file."""
    path = ROOT / "sizing" / f"{block}.yaml"
    return render_block(sizing.read_yaml(path, "sizing file"), sizing.load(path), env)


def instance_count(texts):
    """Kit device instances in netlist texts, fingers and dummies counted."""
    return sum(1 for text in texts for line in text.splitlines()
               if line[:1].upper() == "X" and "sky130_fd_pr__" in line)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m clarm.netlist.render SIZING OUTDIR", file=sys.stderr)
        return 2
    try:
        cells = sizing.load(argv[0])
    except sizing.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    outdir = Path(argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    env = environment()
    for cell, sizes in cells.items():
        path = outdir / f"{cell}.spice"
        path.write_text(render(cell, sizes, env))
        print(f"netlist {cell}: {path}")

    # Render the block that the sizing file describes, where it has a template
    document = sizing.read_yaml(argv[0], "sizing file")
    if "block" in document:
        text = render_block(document, cells, env)
        if text is not None:
            path = outdir / f"{document['block']}.spice"
            path.write_text(text)
            print(f"netlist {document['block']}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
