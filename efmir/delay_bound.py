"""Delay bound of the sizing search: every arc of a candidate against the worst arc of the initial sizing."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from efmir.cells import Cell
from efmir.characterise import SLEWS_NS, combine, measure
from efmir.corners import LIMITS, Corner, read_corners, select

SLOW_CORNERS = ("ss_n55C_1v62", "ss_125C_1v62")

# Pin A of sky130_fd_sc_hs__inv_1 in pF, from the sky130hs platform's
# sky130_fd_sc_hs__tt_025C_1v80.lib
INV_1_A_PF = 0.00295

SLEW_NS = SLEWS_NS[1]
LOAD_PF = 4 * INV_1_A_PF

# The static session runs as well as the timing, because combine takes the
# leakage and the standing power of each state from it
PARTS = ("static", "timing")


class DelayBoundError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class ArcKey:
    """A Liberty timing arc: related pin, output pin, output edge, and its when condition."""

    related: str
    output: str
    edge: str
    when: str = ""

    def __str__(self) -> str:
        label = f"{self.related} to {self.output} {self.edge}"
        return f"{label} when {self.when}" if self.when else label


@dataclass(frozen=True)
class Bound:
    delay: float
    arc: ArcKey
    condition: str
    arcs: frozenset


@dataclass(frozen=True)
class Verdict:
    accepted: bool
    delay: float
    arc: ArcKey
    condition: str
    bound: float

    @property
    def margin(self) -> float:
        return self.bound - self.delay


def load_corners(path: Path = LIMITS, names=SLOW_CORNERS) -> list[Corner]:
    return select(read_corners(path), names)


def single_point(cell: Cell, load_pf: float = LOAD_PF) -> Cell:
    """The cell with one load and no pulsed inputs, so that only the timing tables are run."""
    return replace(cell, loads=(load_pf,), pulses={})


def arc_delays(cell: Cell, corner: Corner, netlist: Path, folder: Path, kit: str = "sky130A",
               slew_ns: float = SLEW_NS, load_pf: float = LOAD_PF) -> dict[ArcKey, float]:
    """Every arc's delay in s at one corner, slew and load, from the characteriser's own decks."""
    single, slews = single_point(cell, load_pf), (slew_ns,)
    results = [measure(single, corner, netlist, Path(folder) / part, part, kit, slews) for part in PARTS]
    figures = combine(single, corner, results, slews)

    # Like the Liberty, we keep the slower input edge of a non-unate arc and
    # state no when, because the characteriser takes the worst over the states
    delays = {}
    for arc, table in figures.delay.items():
        key = ArcKey(arc.related, arc.output, "rise" if arc.output_rising else "fall")
        delays[key] = max(delays.get(key, -math.inf), table[0][0])
    return delays


def checked(delays_by_condition: dict, conditions, where: str) -> dict[str, dict[ArcKey, float]]:
    if not isinstance(delays_by_condition, dict):
        raise DelayBoundError(f"{where}: the delays are no table of conditions")
    missing = [name for name in conditions if name not in delays_by_condition]
    extra = [name for name in delays_by_condition if name not in conditions]
    if missing or extra:
        raise DelayBoundError(f"{where}: the conditions are {', '.join(map(str, delays_by_condition)) or 'none'}, "
                              f"not {', '.join(conditions)}")
    for name in conditions:
        delays = delays_by_condition[name]
        if not isinstance(delays, dict) or not delays:
            raise DelayBoundError(f"{where}: no arcs at {name}")
        for arc, value in delays.items():
            if not isinstance(arc, ArcKey):
                raise DelayBoundError(f"{where}: {arc!r} at {name} is no arc")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DelayBoundError(f"{where}: {arc} at {name} has the delay {value!r}")
    return {name: delays_by_condition[name] for name in conditions}


def worst(delays_by_condition: dict[str, dict[ArcKey, float]]) -> tuple[float, ArcKey, str]:
    """The largest delay, with ties going to the first condition and the first arc in sorted order."""
    return max(((delay, arc, name) for name, delays in delays_by_condition.items() for arc, delay in sorted(delays.items())),
               key=lambda item: item[0])


def bound(delays_by_condition: dict, conditions=SLOW_CORNERS) -> Bound:
    """The largest delay of any arc at any of the conditions, from the initial sizing, as in Section II of
    PVT Variations Aware Robust Transistor Sizing for Power-Delay Optimal CMOS Digital Circuit Design."""
    delays = checked(delays_by_condition, conditions, "initial sizing")
    arcs = {name: frozenset(found) for name, found in delays.items()}
    first = arcs[conditions[0]]
    for name in conditions[1:]:
        if arcs[name] != first:
            differ = sorted(first ^ arcs[name])
            raise DelayBoundError(f"initial sizing: the arcs at {conditions[0]} and {name} differ in "
                                  f"{', '.join(map(str, differ))}")
    delay, arc, name = worst(delays)
    if delay <= 0:
        raise DelayBoundError(f"initial sizing: the worst arc {arc} at {name} has the delay {delay!r}")
    return Bound(delay, arc, name, first)


def judge(delays_by_condition: dict, limit: Bound, conditions=SLOW_CORNERS) -> Verdict:
    """A candidate is rejected if any arc at any condition is slower than the bound."""
    delays = checked(delays_by_condition, conditions, "candidate")
    for name, found in delays.items():
        missing, extra = limit.arcs - set(found), set(found) - limit.arcs
        if missing or extra:
            raise DelayBoundError(f"candidate at {name}: missing {', '.join(map(str, sorted(missing))) or 'no arc'}, "
                                  f"unexpected {', '.join(map(str, sorted(extra))) or 'no arc'}")
    delay, arc, name = worst(delays)
    return Verdict(delay <= limit.delay, delay, arc, name, limit.delay)
