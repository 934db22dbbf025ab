"""A falling output timed at every slew and load point of a table, for the second simulations."""

import re
from pathlib import Path

from efmir.cells import Cell
from efmir.characterise import CharacteriseError, check_netlist
from efmir.corners import CornerError, read_corners
from efmir.reference import ReferenceError, liberty_table

# ngspice takes the print step as its largest time step too
STEP_PS = 10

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


def ramp(start: float, slew: str, rising: bool) -> str:
    """A straight ramp through 20% and 80% in slew ns (a number or a parameter), as a pwl point pair."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{start:g}n {low} {{{start:g}n+{slew}*1n/0.6}} {high}"


def control(slews: list[float], loads: list[float], edge_ns: float, source: str, rising: bool,
            output: str, vdd: float) -> list[str]:
    """Control lines that step the parameters slew_ns and load_pf over every point and time the fall
    of output after the edge of source at edge_ns."""
    half, low, high, begin = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd, edge_ns - 0.01
    direction = "rise" if rising else "fall"
    lines = []
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            end = edge_ns + slew / 0.6 + SETTLE_NS
            point = f"{row}{column}"
            lines += [f"alterparam slew_ns={slew:g}", f"alterparam load_pf={load:g}", "reset",
                      f"tran {STEP_PS}p {end:g}n",
                      f"meas tran before_{point} find v({output}) at={begin:g}n",
                      f"meas tran after_{point} find v({output}) at={end - 0.01:g}n",
                      f"meas tran delay_{point} trig v({source}) val={half:g} {direction}=1 td={begin:g}n "
                      f"targ v({output}) val={half:g} fall=1 td={begin:g}n",
                      f"meas tran slew_{point} trig v({output}) val={high:g} fall=1 td={begin:g}n "
                      f"targ v({output}) val={low:g} fall=1 td={begin:g}n",
                      "destroy all"]
    return lines


def points(slews: list[float], loads: list[float]) -> list[str]:
    return [f"{row}{column}" for row in range(len(slews)) for column in range(len(loads))]


def read_values(text: str, names: list[str], vdd: float, where: str) -> dict[str, tuple[float, float]]:
    """Delay and transition in ns at each point. A missing or failed measure, or an output that did
    not start high and end low, fails."""
    found = {match[1].lower(): match[2] for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M)}
    result = {}
    for point in names:
        try:
            before, after, delay, slew = (float(found[f"{kind}_{point}"]) for kind in ("before", "after", "delay", "slew"))
        except KeyError as error:
            raise CheckError(f"{where}: no measure {error.args[0]}") from None
        except ValueError:
            raise CheckError(f"{where}: a measure at point {point} is not a number") from None
        if before < 0.9 * vdd or after > 0.1 * vdd:
            raise CheckError(f"{where}: at point {point} the output went from {before:.3f} V to {after:.3f} V, not high to low")
        if not 0 < slew or not -1e-9 < delay < SETTLE_NS * 1e-9:
            raise CheckError(f"{where}: at point {point} delay {delay:.4g} s and transition {slew:.4g} s")
        result[point] = (delay * 1e9, slew * 1e9)
    return result
