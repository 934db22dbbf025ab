#!/usr/bin/env python3
"""Second simulation of arbiter_x1's output edges at the lightest load of its tables.

The drive inverters give edges of 13 to 20 ps at 0.5 fF, so this bench runs
every deck at STEP_PS and again at half of it, and stops unless halving moves
every figure by under a tenth of its allowance. It is written apart from the
characteriser. Every output edge of the Liberty is made from each state that
makes it, with 0.5 fF on both outputs, at every slew of the tables and every
corner of the specification. The slower state must agree with the table's
lightest column within 5% or 2 ps.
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
from table_points import CheckError, allowance, edge_lines, printed, ramp, read_edge  # noqa: E402

CELL = lookup("arbiter_x1")

# The largest time step, and the share of the allowance that halving it may
# move a figure by
STEP_PS = 2.0
CONVERGED_SHARE = 0.1

# Edge times in ns: inputs that set the state rise at SETUP_NS with a
# SETUP_SLEW_NS slew, and the timed input moves at EDGE_NS. Every output
# settles within SETTLE_NS of the end of the timed ramp.
SETUP_NS = (0.2, 1.2)
EDGE_NS = 2.2
SETUP_SLEW_NS = 0.05
SETTLE_NS = 1.5


@dataclass(frozen=True)
class Case:
    """A timed input edge after its setup, and the output edges it makes: (output, rising)."""
    name: str
    setup: tuple[str, ...]
    pin: str
    rising: bool
    outputs: tuple[tuple[str, bool], ...]


CASES = (
    Case("A rises from reset", (), "A", True, (("Q", True),)),
    Case("B rises from reset", (), "B", True, (("QN", True),)),
    Case("A falls, hand-over", ("A", "B"), "A", False, (("Q", False), ("QN", True))),
    Case("B falls, hand-over", ("B", "A"), "B", False, (("QN", False), ("Q", True))),
    Case("A falls to reset", ("A",), "A", False, (("Q", False),)),
    Case("B falls to reset", ("B",), "B", False, (("QN", False),)),
)

KINDS = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}


def within(ours_ns: float, table_ns: float) -> bool:
    return abs(ours_ns - table_ns) <= allowance(table_ns)


def converged(coarse_ns: float, fine_ns: float, table_ns: float) -> bool:
    return abs(coarse_ns - fine_ns) <= CONVERGED_SHARE * allowance(table_ns)


def arcs() -> dict[tuple[str, str, bool], list[tuple[int, int]]]:
    """Each Liberty arc (output, related pin, output rising) with the cases and output edges that make it."""
    found = {}
    for index, case in enumerate(CASES):
        for edge, (output, rising) in enumerate(case.outputs):
            found.setdefault((output, case.pin, rising), []).append((index, edge))
    return found


def source(case: Case, pin: str) -> str:
    """The pwl of one input: up at its setup time if the case sets it, and the timed edge."""
    points = ["0 0"]
    if pin in case.setup:
        points.append(ramp(SETUP_NS[case.setup.index(pin)], str(SETUP_SLEW_NS), True))
    if pin == case.pin:
        points.append(ramp(EDGE_NS, "slew_ns", case.rising))
    return f"pwl({' '.join(points)})" if len(points) > 1 else "0"


def deck(netlist: Path, library: tuple[str, ...], corner: Corner, case: Case, slews: list[float],
         load_pf: float, step_ps: float) -> str:
    """One copy of the cell in one case, stepped over every slew at one load on both outputs."""
    lines = [f"* {CELL.full_name}: {case.name} at {corner.name}, {load_pf * 1e3:g} fF, step {step_ps:g} ps",
             *library, f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} slew_ns={slews[0]:g}",
             f"x1 {' '.join(CELL.ports)} {CELL.full_name}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             *(f"v{pin.lower()} {pin} 0 {source(case, pin)}" for pin in CELL.inputs),
             f"cq Q 0 {load_pf:g}p", f"cqn QN 0 {load_pf:g}p"]
    control = []
    for row, slew in enumerate(slews):
        end = EDGE_NS + slew / 0.6 + SETTLE_NS
        control += [f"alterparam slew_ns={slew:g}", "reset", f"tran {step_ps:g}p {end:g}n"]
        for output, rising in case.outputs:
            control += edge_lines(f"{output.lower()}_{row}", case.pin, case.rising, output, rising, EDGE_NS - 0.01,
                                  end, corner.vdd)
        control.append("destroy all")
    return "\n".join(lines + [".control", *control, "quit", ".endc", ".end", ""])


def read_case(text: str, case: Case, rows: int, vdd: float, where: str) -> dict[tuple[int, int], tuple[float, float]]:
    """Delay and transition in ns of each output edge of a case at each slew, by (edge, row)."""
    found = printed(text)
    return {(edge, row): read_edge(found, f"{output.lower()}_{row}", vdd, rising, SETTLE_NS, where)
            for edge, (output, rising) in enumerate(case.outputs) for row in range(rows)}


def run_case(netlist: Path, corner: Corner, index: int, tables: dict, step_ps: float, folder: Path) -> dict:
    case = CASES[index]
    table = tables[case.outputs[0][0], case.pin, case.outputs[0][1], "delay"]
    library = kit_section("sky130A", corner.process)
    text = deck(netlist, library, corner, case, table.slews, table.loads[0], step_ps)
    where = f"{CELL.full_name}: {case.name} at {corner.name}, step {step_ps:g} ps"
    output = session(text, folder / f"{corner.name}_{index}_{step_ps:g}", "sky130A", where)
    return read_case(output, case, len(table.slews), corner.vdd, where)


def read_tables(path: Path) -> dict:
    """The delay and transition tables of every arc, by (output, related pin, rising, kind)."""
    tables = {}
    for output, pin, rising in arcs():
        found = table_points.read_tables(path, CELL, {0: (output, pin)}, KINDS[rising])
        for kind, name in zip(("delay", "transition"), KINDS[rising]):
            tables[output, pin, rising, kind] = found[0, name]
    return tables


def compare(coarse: dict, fine: dict, tables: dict, corner: str) -> list[tuple]:
    """Rows (corner, arc, kind, row, ours, table) of the slower case at each slew of the lightest load.
    coarse and fine map each case index to its figures by (edge, row), at STEP_PS and at half of it."""
    result = []
    for arc, makers in arcs().items():
        for position, kind in enumerate(("delay", "transition")):
            table = tables[(*arc, kind)]
            for row in range(len(table.slews)):
                figures = [(coarse[index][edge, row][position], fine[index][edge, row][position]) for index, edge in makers]
                for ours, half_step in figures:
                    if not converged(ours, half_step, table.values[row][0]):
                        raise CheckError(f"{corner} {arc[1]} to {arc[0]} {kind} at slew point {row}: {ours:.5f} ns at "
                                         f"{STEP_PS:g} ps and {half_step:.5f} ns at {STEP_PS / 2:g} ps, so the step "
                                         f"has not converged")
                result.append((corner, arc, kind, row, max(ours for ours, _ in figures), table.values[row][0]))
    return result


def name(arc: tuple[str, str, bool], kind: str) -> str:
    output, pin, rising = arc
    return f"{pin} to {output} {'rise' if rising else 'fall'} {kind}"


def report(rows: list[tuple]) -> list[str]:
    lines, worst = [], {}
    for corner, arc, kind, row, ours, table in rows:
        error = (ours - table) / table
        key = (corner, arc, kind)
        if key not in worst or abs(error) > abs(worst[key][0]):
            worst[key] = (error, ours, table, row)
        if not within(ours, table):
            lines.append(f"MISS {corner} {name(arc, kind)}, slew point {row}: {ours:.4f} ns against {table:.4f} ns "
                         f"({1e3 * (ours - table):+.2f} ps, {100 * error:+.1f}%)")
    for (corner, arc, kind), (error, ours, table, row) in sorted(worst.items()):
        lines.append(f"{corner} {name(arc, kind)}: worst {100 * error:+.1f}% ({ours:.4f} against {table:.4f} ns "
                     f"at slew point {row})")
    return lines


def main() -> int:
    try:
        arguments, netlist, corners, tables = table_points.setup(__doc__, CELL, read_tables)
    except CheckError as error:
        print(error, file=sys.stderr)
        return 1

    steps = (STEP_PS, STEP_PS / 2)
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        work = {(corner.name, index, step): pool.submit(run_case, netlist, corner, index, tables[corner.name], step,
                                                         Path(folder))
                for corner in corners for index in range(len(CASES)) for step in steps}
        try:
            rows = [row for corner in corners
                    for row in compare(*({index: work[corner.name, index, step].result() for index in range(len(CASES))}
                                         for step in steps), tables[corner.name], corner.name)]
        except (CharacteriseError, CheckError) as error:
            print(error, file=sys.stderr)
            return 1

    return table_points.finish(report(rows), f"{CELL.full_name} at {1e3 * CELL.loads[0]:g} fF, time step {STEP_PS:g} ps: "
                                              f"{len(rows)} figures, {{misses}} outside 5% or 2 ps")


if __name__ == "__main__":
    sys.exit(main())
