#!/usr/bin/env python3
"""Second simulation of one table point of the characteriser, with long steps and a fine time step.

    python3 benches/probes/timing_reference.py CELL CORNER ROW COLUMN [--step-ns 10] [--max-step-ps 1]

Runs the characteriser's own static session and timing decks for the one slew
and load, every step --step-ns long and every time step at most --max-step-ps,
and prints the delays, slews, energies and input capacitances of that point.
A Liberty entry that moved by more than its limit between two runs of efmir lib
is checked here: the run that lies nearer this one is the right one.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from efmir import characterise
from efmir.cells import lookup
from efmir.corners import LIMITS, read_corners


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("row", type=int)
    parser.add_argument("column", type=int)
    parser.add_argument("--step-ns", type=float, default=10.0)
    parser.add_argument("--max-step-ps", type=float, default=1.0)
    parser.add_argument("--folder", type=Path, default=Path("build/reference_point"))
    arguments = parser.parse_args()

    cell = lookup(arguments.cell)
    corners = {corner.name: corner for corner in read_corners(Path(LIMITS))}
    if arguments.corner not in corners:
        parser.error(f"no corner {arguments.corner}; the corners are {', '.join(corners)}")
    if not (0 <= arguments.row < len(characterise.SLEWS_NS) and 0 <= arguments.column < len(cell.loads)):
        parser.error("the row or column lies outside the table")
    corner = corners[arguments.corner]
    slew, load = characterise.SLEWS_NS[arguments.row], cell.loads[arguments.column]

    # One point: the table shrinks to this slew and load, and the time step to the one asked for
    characterise.TIME_STEP_PS = arguments.max_step_ps
    single = replace(cell, loads=(load,), pulses={})
    netlist = Path("build/extracted") / f"{cell.full_name}.spice"
    library = characterise.kit_section("sky130A", corner.process)
    folder = arguments.folder / cell.full_name / corner.name / f"{arguments.row}{arguments.column}"

    found, failed = characterise.measure(single, corner, netlist, folder / "static", "static")
    for run in characterise.runs(single):
        lengths = {"00": (arguments.step_ns,) * len(run.sequence)}
        text = characterise.deck(single, corner, netlist, library, "timing", run, lengths, slews=(slew,))
        where = f"{cell.full_name} reference, run {run.index}"
        output = characterise.session(text, folder / f"run{run.index}", "sky130A", where)
        values, missed = characterise.read_output(output, where, folder / f"run{run.index}")
        found.update(values)
        failed |= missed
    result = characterise.figures(single, corner, characterise.Measures(found, failed), (slew,))

    print(f"{cell.full_name} at {corner.name}, slew {slew:g} ns, load {load:g} pF, steps of {arguments.step_ns:g} ns, "
          f"time step at most {arguments.max_step_ps:g} ps")
    for arc, table in result.delay.items():
        print(f"delay {arc.related}{'r' if arc.input_rising else 'f'} {arc.output}{'r' if arc.output_rising else 'f'}: "
              f"{table[0][0] * 1e12:.3f} ps, slew {result.transition[arc][0][0] * 1e12:.3f} ps")
    for key, table in result.output_energy.items():
        print(f"energy {key}: {table[0][0] * 1e15:.4f} fJ")
    for key, row in result.input_energy.items():
        print(f"input energy {key}: {row[0] * 1e15:.4f} fJ")
    for pin in cell.inputs:
        print(f"capacitance {pin}: rise {result.rise_capacitance[pin] * 1e15:.4f} fF, "
              f"fall {result.fall_capacitance[pin] * 1e15:.4f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except characterise.CharacteriseError as error:
        print(f"timing_reference: {error}", file=sys.stderr)
        sys.exit(1)
