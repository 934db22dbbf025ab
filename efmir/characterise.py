"""ngspice characterisation of the extracted cells: pin capacitance and leakage per input state."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from efmir.cells import Cell
from efmir.corners import Corner
from efmir.storage_cap import NetlistError, parse_netlist, statements

STEP_NS = 10.0
EDGE_NS = 0.05
TIME_STEP_PS = 2

# Input charge is integrated over the first half of the step after an edge
CHARGE_SHARE = 0.5

# An output more than this share of vdd away from both rails has not settled
RAIL_SHARE = 0.1

# A hung ngspice is a failure, never a result
TIMEOUT_S = 900

MEASURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.IGNORECASE)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                           r"unable to open|could not find a valid modelname|too (few|many) parameters", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?", re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    pin: str
    rising: bool
    start_ns: float
    index: int

    @property
    def measure(self) -> str:
        return f"q_{self.pin.lower()}_{self.index}"


@dataclass(frozen=True)
class Rest:
    """One DC copy of the cell for leakage: an input state and, in a bistable state, which node is held high."""

    levels: dict
    high: str | None
    index: int

    @property
    def measure(self) -> str:
        return f"leak_{self.index}"

    def node_measure(self, node: str) -> str:
        return f"node_{self.index}_{node.lower()}"

    def port(self, port: str) -> str:
        return f"{port}_l{self.index}"


@dataclass
class Figures:
    cell: Cell
    corner: Corner
    rise_capacitance: dict[str, float] = field(default_factory=dict)
    fall_capacitance: dict[str, float] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)

    def capacitance(self, pin: str) -> float:
        return (self.rise_capacitance[pin] + self.fall_capacitance[pin]) / 2

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)


def when(cell: Cell, levels: dict) -> str:
    """Liberty condition of an input state, in the cell's input order (!S_N&R_N)."""
    return "&".join(("" if levels[pin] else "!") + pin for pin in cell.inputs)


def schedule(cell: Cell) -> tuple[list[Edge], float]:
    """The input edges of the cell's sequence, one step a vector, and the stop time."""
    if not cell.sequence:
        raise CharacteriseError(f"{cell.full_name} has no characterisation sequence")
    edges = []
    for index, levels in enumerate(cell.sequence):
        if set(levels) != set(cell.inputs):
            raise CharacteriseError(f"{cell.full_name}: vector {index} sets {sorted(levels)}, not the inputs {list(cell.inputs)}")
        if index == 0:
            continue
        previous = cell.sequence[index - 1]
        moved = [pin for pin in cell.inputs if levels[pin] != previous[pin]]
        if len(moved) != 1:
            raise CharacteriseError(f"{cell.full_name}: vector {index} moves {len(moved)} inputs; each step must move one")
        edges.append(Edge(moved[0], bool(levels[moved[0]]), index * STEP_NS, index))
    for pin in cell.inputs:
        for rising in (True, False):
            if not any(edge.pin == pin and edge.rising == rising for edge in edges):
                raise CharacteriseError(f"{cell.full_name}: the sequence has no {'rising' if rising else 'falling'} edge on {pin}")
    return edges, len(cell.sequence) * STEP_NS


def rests(cell: Cell) -> list[Rest]:
    """Every input state of the sequence, and a bistable one twice, once with each storage node high."""
    found, seen = [], []
    for levels in cell.sequence:
        if levels in seen:
            continue
        seen.append(levels)
        for high in (cell.storage_nodes if levels in cell.bistable else (None,)):
            found.append(Rest(dict(levels), high, len(found)))
    return found


def kit_library(kit: str) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    library = Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise CharacteriseError(f"kit '{kit}' has no combined model library under PDK_ROOT ({library} is missing)")
    return library


def check_netlist(path: Path, cell: Cell) -> None:
    """The extracted netlist must hold the cell's subcircuit with the registry's ports in order."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path} is missing; `efmir build {cell.name}` writes it through signoff extract") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    try:
        parse_netlist(text, str(path)).circuit(cell.full_name)
    except NetlistError as error:
        raise CharacteriseError(f"{path} is not a usable netlist: {error}") from None
    for _, statement in statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.full_name.lower():
            ports = tuple(words[2:])
            if ports != cell.ports:
                raise CharacteriseError(f"{path}: .subckt {cell.full_name} has ports {' '.join(ports)}, "
                                        f"not {' '.join(cell.ports)}")
            return


def pwl(edges: list[Edge], pin: str, first: int) -> str:
    points = ["0", "{vdd}" if first else "0"]
    for edge in edges:
        if edge.pin != pin:
            continue
        before, after = ("0", "{vdd}") if edge.rising else ("{vdd}", "0")
        points += [f"{edge.start_ns:g}n", before, f"{edge.start_ns + EDGE_NS:g}n", after]
    return "pwl(" + " ".join(points) + ")"


def deck(cell: Cell, corner: Corner, netlist: Path, library: Path) -> tuple[str, list[str]]:
    """The deck text and the names of every figure it must print."""
    edges, stop = schedule(cell)
    first = cell.sequence[0]
    lines = [
        f"* {cell.full_name} characterisation at {corner.name}",
        f'.lib "{library}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]

    # transient copy for input charge
    lines.append(f"xdut {' '.join(cell.ports)} {cell.full_name}")
    for port in cell.supplies:
        lines.append(f"v{port.lower()} {port} 0 {'{vdd}' if port == 'VPWR' else 0}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin} 0 {pwl(edges, pin, first[pin])}")

    # DC copies for leakage
    for rest in rests(cell):
        lines.append(f"xleak{rest.index} {' '.join(map(rest.port, cell.ports))} {cell.full_name}")
        for port in cell.supplies:
            lines.append(f"v{rest.port(port).lower()} {rest.port(port)} 0 {'{vdd}' if port == 'VPWR' else 0}")
        for pin in cell.inputs:
            lines.append(f"v{rest.port(pin).lower()} {rest.port(pin)} 0 {'{vdd}' if rest.levels[pin] else 0}")
        if rest.high is not None:
            low = next(node for node in cell.storage_nodes if node != rest.high)
            lines.append(f".nodeset v(xleak{rest.index}.{rest.high})={{vdd}} v(xleak{rest.index}.{low})=0")

    control, names = [".control", "op"], []
    for rest in rests(cell):
        power = " + ".join(f"v({rest.port(port)})*i(v{rest.port(port).lower()})" for port in cell.supplies + cell.inputs)
        control += [f"let {rest.measure} = -({power})", f"print {rest.measure}"]
        names.append(rest.measure)
        for node in cell.outputs + (cell.storage_nodes if rest.high else ()):
            probe = rest.port(node) if node in cell.outputs else f"xleak{rest.index}.{node}"
            control += [f"let {rest.node_measure(node)} = v({probe})", f"print {rest.node_measure(node)}"]
            names.append(rest.node_measure(node))

    control.append(f"tran {TIME_STEP_PS}p {stop:g}n")
    for edge in edges:
        end = edge.start_ns + CHARGE_SHARE * STEP_NS
        control.append(f"meas tran {edge.measure} integ i(v{edge.pin.lower()}) from={edge.start_ns:g}n to={end:g}n")
        names.append(edge.measure)
    control += ["quit", ".endc"]
    return "\n".join(lines + control + [".end", ""]), names


def read_measures(text: str, names: list[str]) -> dict[str, float]:
    """Every named measure's value. A failed, missing or unreadable one, or an ngspice error, raises."""
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line) and not FAILED.match(line)]
    if errors:
        raise CharacteriseError("ngspice reported: " + "; ".join(errors[:3]))
    failed = {(match[1] or match[2]).lower() for match in map(FAILED.match, text.splitlines()) if match}
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match[1].lower() in names:
            if not NUMBER.fullmatch(match[2]):
                raise CharacteriseError(f"measure {match[1]} printed '{match[2]}', which is no number")
            found[match[1].lower()] = float(match[2])
    problems = [name for name in names if name in failed or name not in found]
    if problems:
        raise CharacteriseError(f"measures failed or not printed: {', '.join(problems)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise CharacteriseError(f"measures not finite: {', '.join(bad)}")
    return found


def settled(volts: float, vdd: float) -> int | None:
    """1 or 0 for a node within RAIL_SHARE of a rail, else None."""
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    if volts <= RAIL_SHARE * vdd:
        return 0
    return None


def figures(cell: Cell, corner: Corner, measures: dict[str, float]) -> Figures:
    edges, _ = schedule(cell)
    result = Figures(cell, corner)
    for pin in cell.inputs:
        for rising, table in ((True, result.rise_capacitance), (False, result.fall_capacitance)):
            charges = [abs(measures[edge.measure]) for edge in edges if edge.pin == pin and edge.rising == rising]
            table[pin] = sum(charges) / len(charges) / corner.vdd

    by_state = {}
    for rest in rests(cell):
        state = when(cell, rest.levels)
        levels = {node: settled(measures[rest.node_measure(node)], corner.vdd)
                  for node in cell.outputs + (cell.storage_nodes if rest.high else ())}
        drifted = [node for node, level in levels.items() if level is None]
        if drifted:
            raise CharacteriseError(f"{', '.join(drifted)} not at a rail in the DC state {state}")
        if rest.high and levels[rest.high] != 1:
            raise CharacteriseError(f"the DC state {state} lost its stored value ({rest.high} is not high)")
        by_state.setdefault(state, []).append(measures[rest.measure])
    for state, watts in by_state.items():
        result.leakage[state] = sum(watts) / len(watts)
    return result


def spice_init(kit: str) -> str:
    init = Path(os.environ.get("PDK_ROOT", "")) / kit / "libs.tech" / "combined" / "spinit"
    try:
        text = init.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the kit's spinit {init}: {error.strerror or error}") from None
    return text.rstrip("\n") + "\nset num_threads=1\n"


def characterise(cell: Cell, corner: Corner, netlist: Path, folder: Path, kit: str = "sky130A") -> Figures:
    """One ngspice session for one cell at one corner, in its own run folder."""
    library = kit_library(kit)
    check_netlist(netlist, cell)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")

    text, names = deck(cell, corner, netlist, library)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice_init(kit))
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{cell.full_name} at {corner.name}: ngspice did not finish in {TIMEOUT_S} s") from None
    (folder / "run.log").write_text(done.stdout)
    try:
        if done.returncode != 0:
            raise CharacteriseError(f"ngspice exited {done.returncode}")
        return figures(cell, corner, read_measures(done.stdout, names))
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.full_name} at {corner.name}: {error}; see {folder / 'run.log'}") from None
