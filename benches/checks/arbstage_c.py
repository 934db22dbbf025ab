#!/usr/bin/env python3
"""Second simulation of arbstage_x1's C arcs with each state reached in a chain's order.

In a chain the challenge stands while the launch edge comes, so the state
before a C edge is reached by A or B rising under a C that has long been
still, and an inner node of the C path holds what that order left on it.
This bench is written apart from the characteriser. At every point of the
tables and every corner of the specification it starts from the DC state of
C with both data inputs low, raises A or B, then moves C so that YA or YB
falls, for both C edges. The slower edge must not pass the Liberty's
non-unate cell_fall and fall_transition, the slower of both edges, by more
than 5% or 2 ps.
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

CELL = lookup("arbstage_x1")
KINDS = ("cell_fall", "fall_transition")

# (output that falls, C edge, the data input that rises first): C falling
# with A high drops YB, C rising with B high drops YB, and their mirrors
CASES = (("YB", "fall", "A"), ("YB", "rise", "B"), ("YA", "fall", "B"), ("YA", "rise", "A"))

# Edge times in ns: the data input rises, and C moves at MOVE_NS
DATA_NS, MOVE_NS = 0.5, 2.5
SETUP_SLEW_NS = 0.05


@dataclass(frozen=True)
class Point:
    corner: str
    output: str
    row: int
    column: int


def exceeds(ours_ns: float, table_ns: float) -> bool:
    """Slower than the table by more than 5% of it or 2 ps, whichever is larger."""
    return ours_ns - table_ns > allowance(table_ns)


def slower(figures: dict[str, float]) -> float:
    """The slower C edge's figure, as a non-unate table states it."""
    if set(figures) != {"rise", "fall"}:
        raise CheckError(f"C edges {sorted(figures)} measured, not rise and fall")
    return max(figures.values())


def deck(netlist: Path, library: tuple[str, ...], corner: Corner, case: int, slews: list[float],
         loads: list[float]) -> str:
    """One copy of the cell in one case, stepped over every slew and load."""
    output, edge, data = CASES[case]
    other = "YA" if output == "YB" else "YB"
    idle = "B" if data == "A" else "A"
    still = "{vdd}" if edge == "fall" else "0"
    move_c = ramp(MOVE_NS, "slew_ns", edge == "rise")
    lines = [f"* {CELL.full_name} C {edge} to {output} fall at {corner.name}, {data} raised first",
             *library, f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}", table_points.OPTIONS,
             f".param vdd={corner.vdd:g} slew_ns={slews[0]:g} load_pf={loads[0]:g}",
             f"x1 {' '.join(CELL.ports)} {CELL.full_name}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             f"vc C 0 pwl(0 {still} {move_c})",
             f"v{data.lower()} {data} 0 pwl(0 0 {ramp(DATA_NS, str(SETUP_SLEW_NS), True)})",
             f"v{idle.lower()} {idle} 0 0",
             f"cload {output} 0 {{load_pf*1p}}", f"cother {other} 0 {{load_pf*1p}}"]
    steps = control(slews, loads, MOVE_NS, "C", edge == "rise", output, corner.vdd)
    return "\n".join(lines + [".control", *steps, "quit", ".endc", ".end", ""])


def compare(values: dict, corner: str, output: str, tables: dict) -> list[tuple]:
    """Rows (point, kind, ours, table) of the slower C edge at each slew and load. values maps each C
    edge to its figures by point."""
    rows = []
    table = tables[output, "cell_fall"]
    for row in range(len(table.slews)):
        for column in range(len(table.loads)):
            point = Point(corner, output, row, column)
            for index, kind in enumerate(KINDS):
                ours = slower({edge: figures[f"{row}{column}"][index] for edge, figures in values.items()})
                rows.append((point, kind, ours, tables[output, kind].values[row][column]))
    return rows


def read_tables(path: Path) -> dict:
    return table_points.read_tables(path, CELL, {output: (output, "C") for output in ("YA", "YB")}, KINDS)


def run_case(netlist: Path, corner: Corner, case: int, tables: dict, folder: Path) -> dict:
    library = kit_section("sky130A", corner.process)
    output, edge, data = CASES[case]
    table = tables[output, "cell_fall"]
    where = f"{CELL.full_name} C {edge} to {output} fall at {corner.name}, {data} raised first"
    text = deck(netlist, library, corner, case, table.slews, table.loads)
    session_output = session(text, folder / f"{corner.name}_{case}", "sky130A", where)
    return read_values(session_output, points(table.slews, table.loads), corner.vdd, where)


def report(rows: list[tuple]) -> list[str]:
    lines = []
    worst = {}
    for point, kind, ours, table in rows:
        key = (point.corner, point.output, kind)
        error = (ours - table) / table
        if key not in worst or error > worst[key][0]:
            worst[key] = (error, ours, table, point)
        if exceeds(ours, table):
            lines.append(f"MISS {point.corner} C to {point.output} {kind}, slew point {point.row}, load point "
                         f"{point.column}: {ours:.4f} ns against {table:.4f} ns ({100 * error:+.1f}%)")
    for (corner, output, kind), (error, ours, table, point) in sorted(worst.items()):
        lines.append(f"{corner} C to {output} {kind}: most over the table {100 * error:+.1f}% ({ours:.4f} against "
                     f"{table:.4f} ns at slew point {point.row}, load point {point.column})")
    return lines


def main() -> int:
    try:
        arguments, netlist, corners, tables = table_points.setup(__doc__, CELL, read_tables)
    except CheckError as error:
        print(error, file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        work = {(corner.name, case): pool.submit(run_case, netlist, corner, case, tables[corner.name], Path(folder))
                for corner in corners for case in range(len(CASES))}
        try:
            rows = []
            for corner in corners:
                for output in ("YB", "YA"):
                    values = {CASES[case][1]: work[corner.name, case].result()
                              for case in range(len(CASES)) if CASES[case][0] == output}
                    rows += compare(values, corner.name, output, tables[corner.name])
        except (CharacteriseError, CheckError) as error:
            print(error, file=sys.stderr)
            return 1

    return table_points.finish(report(rows), f"{CELL.full_name} C arcs from a chain's order: {len(rows)} figures, "
                                              "{misses} over the table by more than 5% or 2 ps")


if __name__ == "__main__":
    sys.exit(main())
