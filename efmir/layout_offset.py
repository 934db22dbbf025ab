"""Layout offset of a latch-type cell: its nominal balance with no output load, in units of the puf bench's sigma."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from efmir import chain as chains
from efmir.cells import ARBITER_X1, Cell
from efmir.corners import Corner
from efmir.puf import Conditions, kit_section, nominal_offset
from efmir.puf_bench import CHAIN_STAGES, chain_window

LIMIT_SIGMA = 0.015

# The arbiter's skew is bisected to 0.0015 ps, because the bench's bins of
# 0.19 ps are 0.025 sigma at ff_n55C_1v98, wider than the limit
SKEW_STEPS = 14

# signoff's spec check writes one row a figure and condition
SIGMAS = Path("build/signoff/efmir/spec/values.csv")
WHERE = re.compile(r"^(\S+) sample (\d+)$")


class OffsetError(ValueError):
    pass


# Cells whose miss is known and written down. Such a cell is still measured
# and printed, and its miss does not fail the gate; once it passes, it must
# leave this list.
LISTED_MISSES = {
    "efmir_arbiter_x1": "the chain's skew is mostly arbstage_x1's own: its A and B paths differ by 0.2 to 0.5 ps "
                        "a stage, with the sign of the last stage's crossing (runs/storage.md)",
}


@dataclass(frozen=True)
class Reading:
    """A nominal balance, and for a chain the arbiter's own part of it: the balancing skew less the arrival
    difference at its inputs, averaged over the challenges."""

    value: float
    own: float | None = None


@dataclass(frozen=True)
class CornerOffset:
    corner: str
    balance: float
    sigma: float
    unit: str
    own: float | None = None

    @property
    def in_sigma(self) -> float:
        return abs(self.balance) / self.sigma


@dataclass(frozen=True)
class Verdict:
    cell: str
    rows: tuple[CornerOffset, ...]
    limit: float

    @property
    def worst(self) -> CornerOffset:
        return max(self.rows, key=lambda row: row.in_sigma)

    @property
    def passed(self) -> bool:
        return self.worst.in_sigma <= self.limit


def read_sigmas(path: Path, cell: Cell) -> dict[str, float]:
    """The least sigma of the cell's puf bench over the samples at each corner, from signoff's spec values."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error.strerror or error}; run signoff first") from None
    except csv.Error as error:
        raise OffsetError(f"cannot read {path}: {error}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise OffsetError(f"{path} has no row, where and value columns")

    least: dict[str, float] = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] != f"{cell.name}_sigma":
            continue
        found = WHERE.match(row["where"] or "")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            value = None
        if found is None or value is None or not value > 0:
            raise OffsetError(f"{path}, line {number}: cannot read a sigma in '{row['where']}', '{row['value']}'")
        corner = found[1]
        least[corner] = min(value, least.get(corner, value))
    return least


def judge(cell: str, corners: list[str], balances: dict[str, Reading], sigmas: dict[str, float], unit: str,
          limit: float = LIMIT_SIGMA) -> Verdict:
    """Every corner of the specification needs its balance and its sigma."""
    missing = [corner for corner in corners if corner not in balances]
    if missing:
        raise OffsetError(f"{cell}: no balance at {', '.join(missing)}")
    missing = [corner for corner in corners if corner not in sigmas]
    if missing:
        raise OffsetError(f"{cell}: the puf bench gave no sigma at {', '.join(missing)}")
    rows = tuple(CornerOffset(corner, balances[corner].value, sigmas[corner], unit, balances[corner].own)
                 for corner in corners)
    return Verdict(cell, rows, limit)


def conditions(corner: Corner, kit: str) -> Conditions:
    return Conditions(corner.name, kit_section(kit, f"{corner.process}_mm"), corner.temp, corner.vdd, mismatch=False)


def balance(cell: Cell, root: Path, corner: Corner, folder: Path, kit: str = "sky130A") -> Reading:
    """The nominal balance with both outputs open: uA for a latch type, and for the arbiter the balancing skew
    of largest magnitude in ps over every challenge of the puf bench's chain."""
    nominal = conditions(corner, kit)
    if cell == ARBITER_X1:
        chain = chains.Chain(CHAIN_STAGES, chains.every_challenge(CHAIN_STAGES), loaded=False, skew_steps=SKEW_STEPS)
        netlists = chains.check_netlists(root)
        window = chain_window(root, corner.name)
        arrivals = chains.scout(chain, nominal, netlists, window, folder / "scout", kit)
        found = chains.measure(chain, nominal, netlists, None, window, arrivals, tuple(range(len(chain.challenges))),
                               folder / "nominal", "layout offset", kit)[0]
        own = [found.balance_ps[index] - found.arrival_ps[index] for index in found.balance_ps]
        return Reading(chains.largest_skew(found.balance_ps), sum(own) / len(own))
    if not cell.reset:
        raise OffsetError(f"{cell.full_name} is no latch type")
    netlist = root / "build" / "extracted" / f"{cell.full_name}.spice"
    return Reading(nominal_offset(cell, netlist, nominal, folder, kit, load=None))


def unit(cell: Cell) -> str:
    return "ps" if cell == ARBITER_X1 else "uA"

