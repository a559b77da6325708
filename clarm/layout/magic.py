"""Magic Tcl writer."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from clarm.layout.rules import GRID


class LayoutError(Exception):
    """A layout that cannot be drawn or a Magic run that failed."""


@dataclass(frozen=True)
class Rect:
    """An axis-aligned box in nanometres."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID:
                raise LayoutError(f"rectangle {self} is off the {GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def mirrored_y(self, axis):
        """Mirror about the horizontal line y = axis."""
        return Rect(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)

    def shifted_x(self, offset):
        """Move along x by offset."""
        return Rect(self.x0 + offset, self.y0, self.x1 + offset, self.y1)


def micron(value):
    """Format nanometres as a Magic micron value."""
    return f"{value / 1000:.3f}um"


@dataclass
class Label:
    net: str
    layer: str
    rect: Rect


@dataclass
class Layout:
    """Painted shapes and port labels of one cell."""

    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def place(self, cell, x, y):
        """Place a subcell with its origin at (x, y); Magic reads it from CELL.mag beside the script."""
        for value in (x, y):
            if value % GRID:
                raise LayoutError(f"instance {cell} at ({x}, {y}) is off the {GRID} nm grid")
        self.instances.append((cell, x, y))

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def label(self, net, layer, rect):
        self.labels.append(Label(net, layer, rect))

    def extend(self, other):
        self.shapes.extend(other.shapes)
        self.labels.extend(other.labels)

    def mirrored_y(self, axis):
        """Return a copy mirrored about the line y = axis."""
        copy = Layout(self.name)
        copy.shapes = [(layer, rect.mirrored_y(axis)) for layer, rect in self.shapes]
        copy.labels = [Label(l.net, l.layer, l.rect.mirrored_y(axis)) for l in self.labels]
        return copy

    def shifted_x(self, offset):
        """Return a copy moved along x by offset."""
        copy = Layout(self.name)
        copy.shapes = [(layer, rect.shifted_x(offset)) for layer, rect in self.shapes]
        copy.labels = [Label(l.net, l.layer, l.rect.shifted_x(offset)) for l in self.labels]
        return copy

    def bbox(self, layers=None):
        rects = [r for layer, r in self.shapes if layers is None or layer in layers]
        if not rects:
            raise LayoutError(f"cell {self.name} has no shapes on {layers}")
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                    max(r.x1 for r in rects), max(r.y1 for r in rects))

    # Paint wells and diffusion first and contacts last, since Magic's paint order matters
    ORDER = ["nwell", "pnp", "ndiff", "pdiff", "psd", "nsd", "poly", "nfetlvt", "pfetlvt", "xpolyres", "ndc", "pdc", "psc", "nsc", "pc", "xpc",
             "li", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "mimcap", "mimcc", "via3", "metal4"]

    def to_tcl(self, gds_path, lef_path):
        """Render the Magic Tcl script that draws and writes the cell."""
        lines = [
            f"# Draw cell {self.name}; written by clarm.layout, do not edit",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {self.name}",
            f"load {self.name}",
        ]
        rank = {layer: i for i, layer in enumerate(self.ORDER)}
        for layer, rect in sorted(self.shapes, key=lambda s: rank[s[0]]):
            lines.append(f"box {micron(rect.x0)} {micron(rect.y0)} "
                         f"{micron(rect.x1)} {micron(rect.y1)}; paint {layer}")
        for cell, x, y in self.instances:
            lines.append("box 0 0 0 0")
            lines.append(f"getcell {cell} child 0 0 parent {micron(x)} {micron(y)}")
        if self.instances:
            # Drop the last instance's selection, which lef write would take for the cell
            lines.append("select clear")
        for index, label in enumerate(self.labels, start=1):
            rect = label.rect
            lines.append(f"box {micron(rect.x0)} {micron(rect.y0)} "
                         f"{micron(rect.x1)} {micron(rect.y1)}")
            lines.append(f"label {label.net} c {label.layer}")
            lines.append(f"port make {index}")
        lines += [
            f"save {self.name}",
            f"gds write {gds_path}",
            f"lef write {lef_path}",
            "puts MAGIC_DONE",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


def magicrc():
    """Path of the kit's magicrc, or a LayoutError when the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"kit magicrc not found: {path}")
    return path


def run_magic(script, workdir, log_path, timeout=600):
    """Run a Magic Tcl script in batch mode and return its log text."""
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise LayoutError(f"magic not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        log_path.write_text(str(error.output or ""))
        raise LayoutError(f"magic timed out after {timeout} s, log {log_path}") from error
    log_path.write_text(result.stdout)

    # Fail on a non-zero exit or a script that stopped before its end marker
    if result.returncode != 0 or "MAGIC_DONE" not in result.stdout:
        raise LayoutError(f"magic failed on {script}, log {log_path}")
    return result.stdout
