#!/usr/bin/env python3
"""Every specify delay of the Verilog views against the tt Liberty entry that its header names.

Each view says at which input slew and load its delays were read. A path
(I => O) = (rise, fall) must give the Liberty's cell_rise and cell_fall of
the timing group from I on O at that point, and a single delay the one
table that the group has. A non-unate group states the slower of its two
input edges, and so must the view. Every timing group of the Liberty must
have its path.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from efmir.cells import CELLS  # noqa: E402
from efmir.reference import ReferenceError, groups, liberty_table  # noqa: E402

# Both files print six significant digits
TOLERANCE = 1e-5

HEADER = re.compile(r"//\s*delays in ns from the tt Liberty tables at input slew ([0-9.eE+-]+) ns "
                    r"and load ([0-9.eE+-]+) pF")
PATH = re.compile(r"^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*(.*?);\s*$")


class CheckError(RuntimeError):
    pass


def read_view(text: str, where: str) -> tuple[float, float, dict]:
    """The header's slew and load, and each path's delays, from a view's specify block."""
    header = HEADER.search(text)
    if header is None:
        raise CheckError(f"{where} names no Liberty point for its delays")
    blocks = re.findall(r"^\s*specify\b(.*?)^\s*endspecify\b", text, re.S | re.M)
    if len(blocks) != 1:
        raise CheckError(f"{where} has {len(blocks)} specify blocks, not one")
    paths = {}
    for line in blocks[0].splitlines():
        if not line.strip():
            continue
        match = PATH.match(line)
        if match is None:
            raise CheckError(f"{where}: cannot read the specify line '{line.strip()}'")
        try:
            delays = [float(value) for value in match[3].strip("() ").split(",")]
        except ValueError:
            raise CheckError(f"{where}: the delays of '{line.strip()}' are not numbers") from None
        if len(delays) not in (1, 2):
            raise CheckError(f"{where}: '{line.strip()}' has {len(delays)} delays")
        paths[match[1], match[2]] = delays
    return float(header[1]), float(header[2]), paths


def liberty_paths(text: str, cell: str) -> set[tuple[str, str]]:
    bodies = [body for name, body in groups(text, "cell") if name == cell]
    if len(bodies) != 1:
        raise CheckError(f"the Liberty has {len(bodies)} cells named {cell}")
    found = set()
    for pin, body in groups(bodies[0], "pin"):
        for _, timing in groups(body, "timing"):
            related = re.search(r'related_pin\s*:\s*"(\w+)"', timing)
            if related and re.search(r"\bcell_(rise|fall)\s*\(", timing):
                found.add((related[1], pin))
    return found


def table_entry(text: str, cell: str, output: str, related: str, kind: str, slew: float, load: float) -> float | None:
    try:
        table = liberty_table(text, cell, output, related, kind)
    except ReferenceError as error:
        if str(error).endswith(": 0 tables"):
            return None
        raise CheckError(str(error)) from None
    if slew not in table.slews or load not in table.loads:
        raise CheckError(f"{cell} {related} to {output}: slew {slew} ns and load {load} pF are not a point of its {kind} table")
    return table.values[table.slews.index(slew)][table.loads.index(load)]


def compare(view: str, liberty: str, cell: str, where: str) -> list[str]:
    """A line for every path whose delays differ from the Liberty, or that one side lacks."""
    slew, load, paths = read_view(view, where)
    timed = liberty_paths(liberty, cell)
    misses = []
    for related, output in sorted(timed - set(paths)):
        misses.append(f"{cell}: the Liberty times {related} to {output}, and the view has no path for it")
    for (related, output), delays in sorted(paths.items()):
        if (related, output) not in timed:
            misses.append(f"{cell}: ({related} => {output}) has no timing group in the Liberty")
            continue
        rise = table_entry(liberty, cell, output, related, "cell_rise", slew, load)
        fall = table_entry(liberty, cell, output, related, "cell_fall", slew, load)
        stated = [value for value in (rise, fall) if value is not None]
        if len(delays) != len(stated):
            misses.append(f"{cell}: ({related} => {output}) gives {len(delays)} delays for {len(stated)} Liberty tables")
            continue
        for ours, table in zip(delays, stated):
            if abs(ours - table) > TOLERANCE * max(abs(table), 1e-3):
                misses.append(f"{cell}: ({related} => {output}) {ours:g} ns, where the Liberty gives {table:g} ns "
                              f"at slew {slew:g} ns and load {load:g} pF")
    return misses


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    root = parser.parse_args().root

    liberty_path = root / "build" / "lib" / "efmir__tt_025C_1v80.lib"
    misses, paths = [], 0
    try:
        liberty = liberty_path.read_text()
        for cell in CELLS:
            path = root / "build" / "verilog" / f"{cell.full_name}.v"
            try:
                view = path.read_text()
            except OSError as error:
                raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
            misses += compare(view, liberty, cell.full_name, str(path))
            paths += len(read_view(view, str(path))[2])
    except OSError as error:
        print(f"cannot read {liberty_path}: {error.strerror or error}", file=sys.stderr)
        return 1
    except (CheckError, ReferenceError) as error:
        print(error, file=sys.stderr)
        return 1
    for line in misses:
        print(f"MISS {line}")
    print(f"specify delays of {len(CELLS)} views: {paths} paths, {len(misses)} off the tt Liberty")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
