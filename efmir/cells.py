"""Cell registry."""

from dataclasses import dataclass
from pathlib import Path


class UnknownCell(LookupError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    full_name: str
    ports: tuple[str, ...]
    storage_nodes: tuple[str, str]

    @property
    def folder(self) -> Path:
        return Path("cells") / self.full_name


CELLS = (
    Cell("latch_x1", "efmir_latch_x1", ("EN", "Q", "QB", "VPWR", "VGND"), ("left", "right")),
    Cell("nandsr_x1", "efmir_nandsr_x1", ("S_N", "R_N", "Q", "QN", "VPWR", "VGND"), ("left", "right")),
)


def lookup(name: str) -> Cell:
    """Find a cell by its short name (latch_x1) or its full name (efmir_latch_x1)."""
    for cell in CELLS:
        if name in (cell.name, cell.full_name):
            return cell
    known = ", ".join(f"{cell.name} ({cell.full_name})" for cell in CELLS)
    raise UnknownCell(f"unknown cell '{name}'. Known cells: {known}")
