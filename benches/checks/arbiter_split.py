#!/usr/bin/env python3
"""Second simulation of arbiter_x1's falling output arcs under an unequal load split.

efmir lib puts one load on both outputs at each table point, so its tables
hold only for an equal split. This bench is written apart from the
characteriser. At every point of the tables and every corner of the
specification it drops A with Q high and B with QN high, once with the
other input high (the hand-over) and once with it low (the reset), while
the other output is open or carries 40 fF. The slower of the two states
must agree with the Liberty's cell_fall and fall_transition within 5% or
2 ps.
"""

import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from efmir.cells import lookup  # noqa: E402
from efmir.characterise import CharacteriseError, check_netlist, kit_section, session  # noqa: E402
from efmir.corners import CornerError, read_corners  # noqa: E402
from efmir.reference import ReferenceError, liberty_table  # noqa: E402

CELL = lookup("arbiter_x1")
OTHER_LOADS_PF = (0.0, 0.04)
TOLERANCE_PCT, TOLERANCE_PS = 5.0, 2.0

# (falling input, its output, the other input, the other output)
ARCS = (("A", "Q", "B", "QN"), ("B", "QN", "A", "Q"))
STATES = ("hand-over", "reset")

# Edge times in ns: the arc's input rises, the other input rises in the
# hand-over state, and the arc's input falls at FALL_NS
RISE_NS, OTHER_NS, FALL_NS = 1.0, 3.0, 6.0
SETUP_SLEW_NS = 0.05
SETTLE_NS = 4.0

# ngspice takes the print step as its largest time step too
STEP_PS = 10


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    arc: int
    other_pf: float
    row: int
    column: int


def within(ours_ns: float, table_ns: float) -> bool:
    """5% of the table's figure or 2 ps, whichever is larger."""
    return abs(ours_ns - table_ns) <= max(TOLERANCE_PCT / 100 * abs(table_ns), TOLERANCE_PS * 1e-3)


def slowest(figures: dict[str, float]) -> float:
    """The slower state's figure, as the characteriser keeps for a table."""
    if set(figures) != set(STATES):
        raise CheckError(f"states {sorted(figures)} measured, not {list(STATES)}")
    return max(figures.values())


def ramp(start: float, slew_ns: float, rising: bool, vdd: float) -> str:
    """A straight ramp through 20% and 80% in slew_ns, as a pwl point pair."""
    full = slew_ns / 0.6
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"{start:.6g}n {low:g} {start + full:.6g}n {high:g}"


def instance(name: str, arc: int, state: str, other_pf: float, slew_ns: float, load_pf: float, vdd: float) -> list[str]:
    falling, output, other, other_output = ARCS[arc]
    nets = {"VPWR": "VPWR", "VGND": "VGND", falling: f"{falling}_{name}", other: f"{other}_{name}",
            output: f"{output}_{name}", other_output: f"{other_output}_{name}"}
    edge = f"0 0 {ramp(RISE_NS, SETUP_SLEW_NS, True, vdd)} {ramp(FALL_NS, slew_ns, False, vdd)}"
    held = f"0 0 {ramp(OTHER_NS, SETUP_SLEW_NS, True, vdd)}" if state == "hand-over" else "0 0"
    lines = [f"x{name} {' '.join(nets[port] for port in CELL.ports)} {CELL.full_name}",
             f"v{falling}_{name} {nets[falling]} 0 pwl({edge})",
             f"v{other}_{name} {nets[other]} 0 pwl({held})",
             f"c{output}_{name} {nets[output]} 0 {load_pf:g}p"]
    if other_pf > 0:
        lines.append(f"c{other_output}_{name} {nets[other_output]} 0 {other_pf:g}p")
    return lines


def measures(name: str, arc: int, slew_ns: float, vdd: float) -> list[str]:
    falling, output, _, _ = ARCS[arc]
    start = FALL_NS - 0.01
    end = FALL_NS + slew_ns / 0.6 + SETTLE_NS
    node, source = f"{output}_{name}", f"{falling}_{name}"
    return [f"meas tran before_{name} find v({node}) at={start:g}n",
            f"meas tran after_{name} find v({node}) at={end - 0.01:g}n",
            f"meas tran delay_{name} trig v({source}) val={0.5 * vdd:g} fall=1 td={start:g}n "
            f"targ v({node}) val={0.5 * vdd:g} fall=1 td={start:g}n",
            f"meas tran slew_{name} trig v({node}) val={0.8 * vdd:g} fall=1 td={start:g}n "
            f"targ v({node}) val={0.2 * vdd:g} fall=1 td={start:g}n"]


def deck(netlist: Path, library: tuple[str, ...], corner, slew_ns: float, loads: tuple[float, ...]) -> tuple[str, dict]:
    """One corner and input slew: every arc, state, split and load in one circuit."""
    lines = [f"* {CELL.full_name} unequal output loads at {corner.name}, slew {slew_ns:g} ns", *library,
             f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}",
             f"vpwr VPWR 0 {corner.vdd:g}", "vgnd VGND 0 0"]
    control, names = [], {}
    for arc in range(len(ARCS)):
        for state in STATES:
            for split, other_pf in enumerate(OTHER_LOADS_PF):
                for column, load in enumerate(loads):
                    name = f"a{arc}s{STATES.index(state)}o{split}l{column}"
                    names[name] = (arc, state, other_pf, column)
                    lines += instance(name, arc, state, other_pf, slew_ns, load, corner.vdd)
                    control += measures(name, arc, slew_ns, corner.vdd)
    end = FALL_NS + slew_ns / 0.6 + SETTLE_NS
    lines += [".control", f"tran {STEP_PS}p {end:g}n", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def read_values(text: str, names: dict, vdd: float, where: str) -> dict[str, tuple[float, float]]:
    """Delay and transition in ns of each instance. A missing or failed measure, or an output that did
    not start high and end low, fails."""
    found = {match[1].lower(): match[2] for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M)}
    result = {}
    for name in names:
        try:
            before, after, delay, slew = (float(found[f"{kind}_{name}"]) for kind in ("before", "after", "delay", "slew"))
        except KeyError as error:
            raise CheckError(f"{where}: no measure {error.args[0]}") from None
        except ValueError:
            raise CheckError(f"{where}: a measure of {name} is not a number") from None
        if before < 0.9 * vdd or after > 0.1 * vdd:
            raise CheckError(f"{where}: {name} went from {before:.3f} V to {after:.3f} V, not high to low")
        if not 0 < slew or not -1e-9 < delay < SETTLE_NS * 1e-9:
            raise CheckError(f"{where}: {name} has delay {delay:.4g} s and transition {slew:.4g} s")
        result[name] = (delay * 1e9, slew * 1e9)
    return result


def compare(values: dict, names: dict, corner: str, row: int, tables: dict) -> list[tuple]:
    """Rows (point, kind, ours, table) of the slower state at each split and load."""
    rows = []
    grouped = {}
    for name, (arc, state, other_pf, column) in names.items():
        grouped.setdefault((arc, other_pf, column), {})[state] = values[name]
    for (arc, other_pf, column), states in sorted(grouped.items()):
        point = Point(corner, arc, other_pf, row, column)
        for index, kind in enumerate(("cell_fall", "fall_transition")):
            ours = slowest({state: figures[index] for state, figures in states.items()})
            rows.append((point, kind, ours, tables[arc, kind].values[row][column]))
    return rows


def read_tables(path: Path) -> dict:
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
    tables = {}
    for arc, (falling, output, _, _) in enumerate(ARCS):
        for kind in ("cell_fall", "fall_transition"):
            try:
                tables[arc, kind] = liberty_table(text, CELL.full_name, output, falling, kind)
            except ReferenceError as error:
                raise CheckError(f"{path}: {error}") from None
    return tables


def run_point(netlist: Path, corner, row: int, slew: float, tables: dict, folder: Path) -> list[tuple]:
    library = kit_section("sky130A", corner.process)
    text, names = deck(netlist, library, corner, slew, tuple(tables[0, "cell_fall"].loads))
    where = f"{CELL.full_name} at {corner.name}, slew {slew:g} ns"
    output = session(text, folder / f"{corner.name}_{row}", "sky130A", where)
    return compare(read_values(output, names, corner.vdd, where), names, corner.name, row, tables)


def report(rows: list[tuple]) -> list[str]:
    lines = []
    worst = {}
    for point, kind, ours, table in rows:
        key = (point.corner, point.arc, point.other_pf, kind)
        error = (ours - table) / table
        if key not in worst or abs(error) > abs(worst[key][0]):
            worst[key] = (error, ours, table, point)
        if not within(ours, table):
            lines.append(f"MISS {point.corner} {ARCS[point.arc][0]} to {ARCS[point.arc][1]} {kind}, "
                         f"{ARCS[point.arc][3]} at {point.other_pf * 1e3:g} fF, slew point {point.row}, "
                         f"load point {point.column}: {ours:.4f} ns against {table:.4f} ns ({100 * error:+.1f}%)")
    for (corner, arc, other_pf, kind), (error, ours, table, point) in sorted(worst.items()):
        lines.append(f"{corner} {ARCS[arc][0]} to {ARCS[arc][1]} {kind}, {ARCS[arc][3]} at {other_pf * 1e3:g} fF: "
                     f"worst {100 * error:+.1f}% ({ours:.4f} against {table:.4f} ns at slew point {point.row}, "
                     f"load point {point.column})")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()
    root = arguments.root

    netlist = root / "build" / "extracted" / f"{CELL.full_name}.spice"
    try:
        check_netlist(netlist, CELL)
        corners = read_corners(root / "signoff" / "efmir.limits.toml")
        tables = {corner.name: read_tables(root / "build" / "lib" / f"efmir__{corner.name}.lib") for corner in corners}
    except (CharacteriseError, CornerError, CheckError) as error:
        print(error, file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        work = [pool.submit(run_point, netlist, corner, row, slew, tables[corner.name], Path(folder))
                for corner in corners for row, slew in enumerate(tables[corner.name][0, "cell_fall"].slews)]
        try:
            rows = [row for job in work for row in job.result()]
        except (CharacteriseError, CheckError) as error:
            print(error, file=sys.stderr)
            return 1

    lines = report(rows)
    print("\n".join(lines))
    misses = sum(line.startswith("MISS") for line in lines)
    print(f"{CELL.full_name} falling arcs under unequal loads: {len(rows)} figures, {misses} outside 5% or 2 ps")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
