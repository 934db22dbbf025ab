#!/usr/bin/env python3
"""Every arc's delay of one cell netlist at the slow sizing corners, and the delay bound they give.

    python3 benches/probes/delay_bound.py CELL NETLIST [--folder build/delay_bound]
"""

import argparse
import sys
import time
from pathlib import Path

from efmir.cells import lookup
from efmir.characterise import CharacteriseError
from efmir.corners import CornerError
from efmir.delay_bound import LOAD_PF, SLEW_NS, DelayBoundError, arc_delays, bound, load_corners


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--folder", type=Path, default=Path("build/delay_bound"))
    arguments = parser.parse_args()

    cell = lookup(arguments.cell)
    delays, seconds = {}, {}
    for corner in load_corners():
        started = time.monotonic()
        delays[corner.name] = arc_delays(cell, corner, arguments.netlist, arguments.folder / cell.full_name / corner.name)
        seconds[corner.name] = time.monotonic() - started
    limit = bound(delays)

    names = list(delays)
    print(f"{cell.full_name} from {arguments.netlist}, slew {SLEW_NS:g} ns, load {LOAD_PF:g} pF")
    print(f"{'arc':<24}" + "".join(f"{name:>16}" for name in names))
    for arc in sorted(limit.arcs):
        print(f"{str(arc):<24}" + "".join(f"{delays[name][arc] * 1e12:>13.2f} ps" for name in names))
    print(f"bound {limit.delay * 1e12:.2f} ps, {limit.arc} at {limit.condition}")
    for name in names:
        print(f"{name} took {seconds[name]:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, CornerError, DelayBoundError) as error:
        print(f"delay_bound: {error}", file=sys.stderr)
        sys.exit(1)
