"""Output edges timed against the Liberty tables at their slew and load points, for the second simulations."""

import argparse
import os
import re
from pathlib import Path

from efmir.cells import Cell
from efmir.characterise import CHARGE_TOLERANCE_C, TRUNCATION_TOLERANCE, CharacteriseError, check_netlist
from efmir.corners import CornerError, read_corners
from efmir.reference import ReferenceError, liberty_table

# ngspice takes the print step as its largest time step too. The cells'
# node charges lie below ngspice's default charge tolerance of 10 fC, so the
# step shortens on an output edge only with the characteriser's OPTIONS.
STEP_PS = 10
OPTIONS = f".option chgtol={CHARGE_TOLERANCE_C:g} trtol={TRUNCATION_TOLERANCE:g}"

# Agreement with a table: 5% of its figure or 2 ps, whichever is larger
TOLERANCE_PCT, TOLERANCE_PS = 5.0, 2.0

# An output is settled this long after the end of the input ramp
SETTLE_NS = 2.5


class CheckError(RuntimeError):
    pass


def read_tables(path: Path, cell: Cell, arcs: dict, kinds: tuple[str, ...]) -> dict:
    """The tables of each arc, {key: (output, related pin)}, by (key, kind)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
    tables = {}
    for key, (output, related) in arcs.items():
        for kind in kinds:
            try:
                tables[key, kind] = liberty_table(text, cell.full_name, output, related, kind)
            except ReferenceError as error:
                raise CheckError(f"{path}: {error}") from None
    return tables


def inputs(root: Path, cell: Cell, read) -> tuple[Path, list, dict]:
    """The extracted netlist, the corners of the specification and each corner's tables, read by
    read(path of the corner's Liberty)."""
    netlist = root / "build" / "extracted" / f"{cell.full_name}.spice"
    try:
        check_netlist(netlist, cell)
        corners = read_corners(root / "signoff" / "efmir.limits.toml")
    except (CharacteriseError, CornerError) as error:
        raise CheckError(str(error)) from None
    return netlist, corners, {corner.name: read(root / "build" / "lib" / f"efmir__{corner.name}.lib") for corner in corners}


def allowance(table_ns: float) -> float:
    """How far a figure in ns may lie from the table's."""
    return max(TOLERANCE_PCT / 100 * abs(table_ns), TOLERANCE_PS * 1e-3)


def finish(lines: list[str], summary: str) -> int:
    """Print a bench's lines and its summary, whose {misses} is the number of MISS lines; the exit
    status."""
    misses = sum(line.startswith("MISS") for line in lines)
    print("\n".join(lines))
    print(summary.format(misses=misses))
    return 1 if misses else 0


def setup(doc: str, cell: Cell, read) -> tuple[argparse.Namespace, Path, list, dict]:
    """The command line of a bench (--root, --jobs), then its inputs as inputs() reads them."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()
    return (arguments, *inputs(arguments.root, cell, read))


def ramp(start: float, slew: str, rising: bool) -> str:
    """A straight ramp through 20% and 80% in slew ns (a number or a parameter), as a pwl point pair."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{start:g}n {low} {{{start:g}n+{slew}*1n/0.6}} {high}"


def edge_lines(tag: str, source: str, rising: bool, output: str, output_rising: bool, begin_ns: float,
               end_ns: float, vdd: float) -> list[str]:
    """Measures of one output edge after begin_ns: the output's level then and at the end, the delay
    from the input's half swing and the 20% to 80% time."""
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    direction, into = ("rise" if rising else "fall"), ("rise" if output_rising else "fall")
    first, second = (low, high) if output_rising else (high, low)
    return [f"meas tran before_{tag} find v({output}) at={begin_ns:g}n",
            f"meas tran after_{tag} find v({output}) at={end_ns - 0.01:g}n",
            f"meas tran delay_{tag} trig v({source}) val={half:g} {direction}=1 td={begin_ns:g}n "
            f"targ v({output}) val={half:g} {into}=1 td={begin_ns:g}n",
            f"meas tran slew_{tag} trig v({output}) val={first:g} {into}=1 td={begin_ns:g}n "
            f"targ v({output}) val={second:g} {into}=1 td={begin_ns:g}n"]


def control(slews: list[float], loads: list[float], edge_ns: float, source: str, rising: bool,
            output: str, vdd: float) -> list[str]:
    """Control lines that step the parameters slew_ns and load_pf over every point and time the fall
    of output after the edge of source at edge_ns."""
    lines = []
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            end = edge_ns + slew / 0.6 + SETTLE_NS
            lines += [f"alterparam slew_ns={slew:g}", f"alterparam load_pf={load:g}", "reset",
                      f"tran {STEP_PS}p {end:g}n",
                      *edge_lines(f"{row}{column}", source, rising, output, False, edge_ns - 0.01, end, vdd),
                      "destroy all"]
    return lines


def points(slews: list[float], loads: list[float]) -> list[str]:
    return [f"{row}{column}" for row in range(len(slews)) for column in range(len(loads))]


def printed(text: str) -> dict[str, str]:
    return {match[1].lower(): match[2] for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M)}


def read_edge(found: dict[str, str], tag: str, vdd: float, output_rising: bool, settle_ns: float,
              where: str) -> tuple[float, float]:
    """Delay and transition in ns of the edge measured under tag. A missing or failed measure, or an
    output that did not go from one rail to the other, fails."""
    try:
        before, after, delay, slew = (float(found[f"{kind}_{tag}"]) for kind in ("before", "after", "delay", "slew"))
    except KeyError as error:
        raise CheckError(f"{where}: no measure {error.args[0]}") from None
    except ValueError:
        raise CheckError(f"{where}: a measure of {tag} is not a number") from None
    low, high = (before, after) if output_rising else (after, before)
    if low > 0.1 * vdd or high < 0.9 * vdd:
        sense = "low to high" if output_rising else "high to low"
        raise CheckError(f"{where}: at {tag} the output went from {before:.3f} V to {after:.3f} V, not {sense}")
    if not 0 < slew or not -1e-9 < delay < settle_ns * 1e-9:
        raise CheckError(f"{where}: at {tag} delay {delay:.4g} s and transition {slew:.4g} s")
    return delay * 1e9, slew * 1e9


def read_values(text: str, names: list[str], vdd: float, where: str) -> dict[str, tuple[float, float]]:
    """Delay and transition in ns of a falling output at each point."""
    found = printed(text)
    return {point: read_edge(found, point, vdd, False, SETTLE_NS, where) for point in names}
