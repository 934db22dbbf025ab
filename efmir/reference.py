"""Our characteriser on hs kit cells, beside the hs Liberty's own tables."""

import bisect
import os
import re
import shutil
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from efmir.cells import Cell
from efmir.characterise import SLEWS_NS, Figures
from efmir.storage_cap import statements

HS_GDS = Path("platforms/sky130hs/gds/sky130_fd_sc_hs.gds")
HS_LIBERTY = Path("platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib")
EXTRACT_SCRIPT = Path("benches/reference/extract_hs.tcl")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
EXTRACT_TIMEOUT_S = 300

# The kit cells we compare with, and how the characteriser walks them
KIT_CELLS = {
    "sky130_fd_sc_hs__inv_1": {"inputs": ("A",), "functions": {"Y": "!A"}, "sequence": ({"A": 0}, {"A": 1}, {"A": 0})},
}


class ReferenceError(RuntimeError):
    pass


def flow_file(relative: Path) -> Path:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReferenceError("FLOW_HOME is not set, so the sky130hs platform cannot be found")
    path = Path(flow_home) / relative
    if not path.is_file():
        raise ReferenceError(f"{path} is missing")
    return path


def extract(name: str, root: Path, folder: Path) -> Path:
    """Magic's extraction of the kit cell from the platform GDS, with wiring capacitance."""
    magic = shutil.which("magic")
    if magic is None:
        raise ReferenceError("magic is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise ReferenceError(f"{rcfile} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.unlink(missing_ok=True)

    environment = dict(os.environ, HS_GDS=str(flow_file(HS_GDS)), HS_CELL=name, HS_OUT=str(folder.resolve()))
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(root / EXTRACT_SCRIPT)],
                              cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=EXTRACT_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReferenceError(f"Magic did not extract {name} in {EXTRACT_TIMEOUT_S} s") from None
    (folder / f"{name}.extract.log").write_text(done.stdout)
    if done.returncode != 0 or not netlist.is_file():
        raise ReferenceError(f"Magic wrote no {netlist}; see {folder / f'{name}.extract.log'}")
    return netlist


def kit_cell(name: str, netlist: Path) -> Cell:
    """A registry entry for the kit cell, in the port order that the extraction wrote."""
    if name not in KIT_CELLS:
        raise ReferenceError(f"no comparison is set up for {name}; known: {', '.join(KIT_CELLS)}")
    ports = None
    for _, statement in statements(Path(netlist).read_text()):
        words = statement.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = tuple(words[2:])
    if ports is None:
        raise ReferenceError(f"{netlist} holds no .subckt {name}")
    inputs = KIT_CELLS[name]["inputs"]
    outputs = tuple(port for port in ports if port not in inputs and port not in SUPPLIES)
    if set(inputs) - set(ports) or not outputs:
        raise ReferenceError(f"{netlist}: .subckt {name} has ports {' '.join(ports)}")
    setup = KIT_CELLS[name]
    if set(setup["functions"]) != set(outputs):
        raise ReferenceError(f"{netlist}: .subckt {name} has outputs {' '.join(outputs)}, not {' '.join(setup['functions'])}")
    return Cell(name, name, ports, (), inputs=inputs, outputs=outputs, functions=setup["functions"], sequence=setup["sequence"])


def device_models(netlist: Path) -> list[str]:
    return sorted({word for line in Path(netlist).read_text().splitlines() if line[:1] in "xX"
                   for word in line.split() if word.startswith("sky130_fd_pr__")})


# Liberty tables

@dataclass
class Table:
    slews: list[float]
    loads: list[float]
    values: list[list[float]]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation inside the table; a point outside it is refused."""
        row, column = self.bracket(self.slews, slew, "slew"), self.bracket(self.loads, load, "load")
        s0, s1 = self.slews[row], self.slews[row + 1]
        c0, c1 = self.loads[column], self.loads[column + 1]
        u, v = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
        grid = self.values
        return ((1 - u) * (1 - v) * grid[row][column] + u * (1 - v) * grid[row + 1][column]
                + (1 - u) * v * grid[row][column + 1] + u * v * grid[row + 1][column + 1])

    @staticmethod
    def bracket(axis: list[float], value: float, what: str) -> int:
        if not axis[0] <= value <= axis[-1]:
            raise ReferenceError(f"{what} {value} is outside the table's {axis[0]} to {axis[-1]}")
        return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def groups(text: str, keyword: str) -> list[tuple[str, str]]:
    """(argument, body) of each group 'keyword (argument) { body }' at the top level of text."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{", text):
        depth, start = 1, match.end()
        for position in range(start, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    found.append((match[1], text[start:position]))
                    break
        else:
            raise ReferenceError(f"the group {keyword} ({match[1]}) is never closed")
    return found


def numbers(text: str, what: str) -> list[float]:
    try:
        return [float(value) for value in re.sub(r'[\\"\s]+', " ", text).replace(",", " ").split()]
    except ValueError:
        raise ReferenceError(f"cannot read the numbers of {what}") from None


def liberty_table(text: str, cell: str, pin: str, related: str, kind: str, group: str = "timing") -> Table:
    what = f"{kind} of {cell} {related} to {pin}"
    cells = [body for name, body in groups(text, "cell") if name == cell]
    if len(cells) != 1:
        raise ReferenceError(f"the Liberty has {len(cells)} cells named {cell}")
    pins = [body for name, body in groups(cells[0], "pin") if name == pin]
    if len(pins) != 1:
        raise ReferenceError(f"{cell} has {len(pins)} pins named {pin}")
    for _, timing in groups(pins[0], group):
        if re.search(rf'related_pin\s*:\s*"{re.escape(related)}"', timing):
            tables = groups(timing, kind)
            if len(tables) != 1:
                raise ReferenceError(f"{what}: {len(tables)} tables")
            body = tables[0][1]
            parts = {key: re.search(rf"{key}\s*\((.*?)\)\s*;", body, re.S) for key in ("index_1", "index_2", "values")}
            if not all(parts.values()):
                raise ReferenceError(f"{what}: index_1, index_2 or values is missing")
            slews, loads = numbers(parts["index_1"][1], what), numbers(parts["index_2"][1], what)
            flat = numbers(parts["values"][1], what)
            if len(flat) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
                raise ReferenceError(f"{what}: {len(flat)} values for a {len(slews)} by {len(loads)} table")
            return Table(slews, loads, [flat[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))])
    raise ReferenceError(f"{cell} has no timing from {related} to {pin}")


# comparison

@dataclass(frozen=True)
class Row:
    kind: str
    related: str
    pin: str
    slew_ns: float
    load_pf: float
    ours_ns: float
    kit_ns: float

    @property
    def error_pct(self) -> float:
        return 100 * (self.ours_ns - self.kit_ns) / self.kit_ns


def compare(result: Figures, liberty: str) -> list[Row]:
    rows = []
    tables = (("cell_rise", "cell_fall", result.delay), ("rise_transition", "fall_transition", result.transition))
    for rising_kind, falling_kind, ours in tables:
        for arc, values in sorted(ours.items(), key=lambda item: (item[0].output, item[0].related, not item[0].output_rising)):
            kind = rising_kind if arc.output_rising else falling_kind
            kit = liberty_table(liberty, result.cell.full_name, arc.output, arc.related, kind)
            for row, slew in enumerate(SLEWS_NS):
                for column, load in enumerate(result.cell.loads):
                    rows.append(Row(kind, arc.related, arc.output, slew, load, values[row][column] * 1e9, kit.at(slew, load)))
    return rows


def summary(rows: list[Row]) -> tuple[float, Row]:
    """Median of the error magnitudes, and the row with the largest."""
    if not rows:
        raise ReferenceError("nothing to compare")
    return statistics.median(abs(row.error_pct) for row in rows), max(rows, key=lambda row: abs(row.error_pct))
