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

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from efmir.cells import lookup  # noqa: E402
import table_points  # noqa: E402
from efmir.characterise import CharacteriseError, kit_section, session  # noqa: E402
from efmir.corners import Corner  # noqa: E402
from table_points import CheckError, allowance, control, points, ramp, read_values  # noqa: E402

CELL = lookup("arbiter_x1")
OTHER_LOADS_PF = (0.0, 0.04)

# (falling input, its output, the other input, the other output)
ARCS = (("A", "Q", "B", "QN"), ("B", "QN", "A", "Q"))
STATES = ("hand-over", "reset")

# Edge times in ns: the arc's input rises, the other input rises in the
# hand-over state, and the arc's input falls at FALL_NS
RISE_NS, OTHER_NS, FALL_NS = 0.5, 2.5, 5.0
SETUP_SLEW_NS = 0.05


@dataclass(frozen=True)
class Point:
    corner: str
    arc: int
    other_pf: float
    row: int
    column: int


def within(ours_ns: float, table_ns: float) -> bool:
    return abs(ours_ns - table_ns) <= allowance(table_ns)


def slowest(figures: dict[str, float]) -> float:
    """The slower state's figure, as the characteriser keeps for a table."""
    if set(figures) != set(STATES):
        raise CheckError(f"states {sorted(figures)} measured, not {list(STATES)}")
    return max(figures.values())


def deck(netlist: Path, library: tuple[str, ...], corner: Corner, arc: int, state: str, other_pf: float,
         slews: list[float], loads: list[float]) -> str:
    """One copy of the cell in one arc, state and split, stepped over every slew and load."""
    falling, output, other, other_output = ARCS[arc]
    edge = f"0 0 {ramp(RISE_NS, str(SETUP_SLEW_NS), True)} {ramp(FALL_NS, 'slew_ns', False)}"
    held = f"0 0 {ramp(OTHER_NS, str(SETUP_SLEW_NS), True)}" if state == "hand-over" else "0 0"
    lines = [f"* {CELL.full_name} {falling} to {output} fall at {corner.name}, {state}, {other_output} at {other_pf * 1e3:g} fF",
             *library, f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}", table_points.OPTIONS,
             f".param vdd={corner.vdd:g} slew_ns={slews[0]:g} load_pf={loads[0]:g}",
             f"x1 {' '.join(CELL.ports)} {CELL.full_name}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             f"v{falling.lower()} {falling} 0 pwl({edge})", f"v{other.lower()} {other} 0 pwl({held})",
             f"cload {output} 0 {{load_pf*1p}}"]
    if other_pf > 0:
        lines.append(f"cother {other_output} 0 {other_pf:g}p")
    steps = control(slews, loads, FALL_NS, falling, False, output, corner.vdd)
    return "\n".join(lines + [".control", *steps, "quit", ".endc", ".end", ""])


def compare(values: dict, corner: str, arc: int, other_pf: float, tables: dict) -> list[tuple]:
    """Rows (point, kind, ours, table) of the slower state at each slew and load. values maps each
    state to its figures by point."""
    rows = []
    table = tables[arc, "cell_fall"]
    for row in range(len(table.slews)):
        for column in range(len(table.loads)):
            point = Point(corner, arc, other_pf, row, column)
            for index, kind in enumerate(("cell_fall", "fall_transition")):
                ours = slowest({state: figures[f"{row}{column}"][index] for state, figures in values.items()})
                rows.append((point, kind, ours, tables[arc, kind].values[row][column]))
    return rows


def read_tables(path: Path) -> dict:
    arcs = {arc: (output, falling) for arc, (falling, output, _, _) in enumerate(ARCS)}
    return table_points.read_tables(path, CELL, arcs, ("cell_fall", "fall_transition"))


def run_state(netlist: Path, corner: Corner, arc: int, state: str, other_pf: float, tables: dict, folder: Path) -> dict:
    library = kit_section("sky130A", corner.process)
    table = tables[arc, "cell_fall"]
    text = deck(netlist, library, corner, arc, state, other_pf, table.slews, table.loads)
    where = f"{CELL.full_name} {ARCS[arc][0]} to {ARCS[arc][1]} at {corner.name}, {state}, other output at {other_pf * 1e3:g} fF"
    name = f"{corner.name}_{arc}_{STATES.index(state)}_{OTHER_LOADS_PF.index(other_pf)}"
    output = session(text, folder / name, "sky130A", where)
    return read_values(output, points(table.slews, table.loads), corner.vdd, where)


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
    try:
        arguments, netlist, corners, tables = table_points.setup(__doc__, CELL, read_tables)
    except CheckError as error:
        print(error, file=sys.stderr)
        return 1

    cases = [(corner, arc, other_pf) for corner in corners for arc in range(len(ARCS)) for other_pf in OTHER_LOADS_PF]
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        work = {(corner.name, arc, other_pf, state): pool.submit(run_state, netlist, corner, arc, state, other_pf,
                                                                 tables[corner.name], Path(folder))
                for corner, arc, other_pf in cases for state in STATES}
        try:
            rows = [row for corner, arc, other_pf in cases
                    for row in compare({state: work[corner.name, arc, other_pf, state].result() for state in STATES},
                                       corner.name, arc, other_pf, tables[corner.name])]
        except (CharacteriseError, CheckError) as error:
            print(error, file=sys.stderr)
            return 1

    return table_points.finish(report(rows), f"{CELL.full_name} falling arcs under unequal loads: {len(rows)} figures, "
                                              "{misses} outside 5% or 2 ps")


if __name__ == "__main__":
    sys.exit(main())
