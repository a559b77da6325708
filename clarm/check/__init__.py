"""Layout checker: matched groups and guard rings, proved from the GDS."""

from dataclasses import dataclass


@dataclass
class Failure:
    """One broken rule: its name, the cell, the place in um and what was seen."""

    rule: str
    cell: str
    place: tuple
    detail: str

    def line(self):
        where = f" at ({self.place[0]:.3f}, {self.place[1]:.3f}) um" if self.place else ""
        return f"FAIL {self.rule} {self.cell}{where}: {self.detail}"


class CheckError(Exception):
    """An input that the checker cannot read: a missing or garbled file or declaration."""
