"""ngspice characterisation of the extracted cells: timing, energy, pin capacitance and leakage."""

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

# Input slew axis of the tables (20% to 80%, ns), over the range of the hs
# templates; the load axis is the cell's own
SLEWS_NS = (0.01, 0.05, 0.2, 0.6, 1.5)

TIME_STEP_PS = 10

# Truncation-error control of the timing runs. ngspice's default charge
# tolerance (10 fC) exceeds every charge in these cells, so without it the
# step would never shorten on an output edge.
CHARGE_TOLERANCE_C = 1e-18
TRUNCATION_TOLERANCE = 0.125

# Step lengths of the timing runs. A scan of the sequence with long steps and
# an adaptive time step finds when every net of the cell has settled after
# each edge. The timing run gives each step that time with a margin, and its
# time step is at most TIME_STEP_PS throughout, so no quiet hold is paid for
# at that step.
# A scan step is twice the ramp, SCAN_SETTLE_NS and SCAN_NS_PER_PF of the
# load. A scan that finds the cell still moving in the second half of a step
# is run again with steps twice as long, up to SCAN_STRETCHES times.
SCAN_SETTLE_NS = 2.0
SCAN_NS_PER_PF = 60.0
SCAN_STRETCHES = 2
SCAN_MAX_STEP_PS = 200
SETTLE_SHARE = 0.01
INNER_RATE_SHARE = 0.05
SETTLE_MARGIN = 1.3
SETTLE_FLOOR_NS = 0.3
STEP_GRID_NS = 0.1

# An edge that moves no output puts its energy into inner nets, and some of
# those float between two off devices and drift for tens of ns, so no step
# length settles them. Such a step is given this length at the lightest load,
# the only point whose quiet edges go into Liberty.
QUIET_STEP_NS = 10.0

# Thresholds of the library: delays at 50%, slews from 20% to 80% with a
# straight ramp, so the full ramp lasts slew / 0.6
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Supply energy and input charge are integrated from LEAD_NS before an edge
# over the first nine tenths of its step, and the DC power of the state that
# the step ends in, from the static session, is taken off that energy. The
# charge needs the lead, because ngspice's integ measure drops most of the
# first time step when its window opens a hair after a time point, and the
# edge's own breakpoint is such a point.
ENERGY_SHARE = 0.9
LEAD_NS = 0.05

# The supply's charge is integrated by ngspice itself: a current mirror of
# each source at vdd charges a capacitor, so the charge telescopes over every
# time step whatever its order. The integ measure instead sums the source
# current by trapezoids, which misreads the backward-Euler steps after each
# breakpoint, by about 3% of a quiet edge's energy at a 10 ps step. The
# resistor gives the capacitor a DC level and drains its standing current.
MIRROR_F = 1e-12
MIRROR_OHM = 1e9

# Pulse widths: the pulse starts at PULSE_START_NS, the cell is read
# PULSE_SETTLE_NS after the pulse ends, and the bisection starts from
# 0 and a width that must work; the stated width is the least that worked
# in PULSE_STEPS halvings, with PULSE_GUARD added
PULSE_START_NS = 1.0
PULSE_SETTLE_NS = 3.0
PULSE_STEPS = 10
PULSE_GUARD = 1.05

# An output more than this share of vdd away from both rails has not settled
RAIL_SHARE = 0.1

# A hung ngspice is a failure, never a result
TIMEOUT_S = 1800

MEASURE = re.compile(r"^\s*((?:lv|d|tr|tf|ea|eb|q|w0|w1|len|leak|node|pulse|reach)_\w+)\s*=\s*(\S+)", re.IGNORECASE)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                           r"unable to open|could not find a valid modelname|too (few|many) parameters", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?", re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


class StillMoving(CharacteriseError):
    pass


@dataclass(frozen=True)
class Edge:
    """An input edge of a run copy, at step index of that copy's sequence."""

    copy: int
    pin: str
    rising: bool
    index: int
    race: bool

    @property
    def name(self) -> str:
        return f"{self.copy}_{self.index}"


@dataclass(frozen=True)
class Run:
    """A transient copy of the cell: a sequence of input vectors and, for a copy that starts in a
    bistable state, the storage node that starts high."""

    index: int
    sequence: tuple
    high: str | None

    def port(self, port: str) -> str:
        return f"{port}_r{self.index}"


@dataclass(frozen=True)
class Rest:
    """A DC copy of the cell for leakage: an input state and, in a bistable state, which node is held high."""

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


@dataclass(frozen=True)
class Arc:
    """An input edge that moves an output: one instance of a Liberty arc."""

    related: str
    input_rising: bool
    output: str
    output_rising: bool


@dataclass
class Figures:
    cell: Cell
    corner: Corner
    rise_capacitance: dict[str, float] = field(default_factory=dict)
    fall_capacitance: dict[str, float] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)

    # {Arc: 5 by 5 table over slew and load}; the worst over the arc's instances
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)

    # {(output, related, output_rising): table} in J, and {(input, rising): row over slew} for quiet edges
    output_energy: dict = field(default_factory=dict)
    input_energy: dict = field(default_factory=dict)

    # {input: least low pulse over slew} in s
    pulse: dict = field(default_factory=dict)

    # Latch types: time from the release by which all but 1e-6 of instances have resolved, in ns
    resolution_ns: float | None = None

    def capacitance(self, pin: str) -> float:
        return (self.rise_capacitance[pin] + self.fall_capacitance[pin]) / 2

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)


def when(cell: Cell, levels: dict) -> str:
    """Liberty condition of an input state, in the cell's input order (!S_N&R_N)."""
    return "&".join(("" if levels[pin] else "!") + pin for pin in cell.inputs)


def check_sequence(cell: Cell) -> None:
    if not cell.sequence:
        raise CharacteriseError(f"{cell.full_name} has no characterisation sequence")
    for number, sequence in enumerate((cell.sequence, *cell.still_runs)):
        where = "the sequence" if number == 0 else f"short run {number - 1}"
        if len(sequence) < 2:
            raise CharacteriseError(f"{cell.full_name}: {where} has no edge")
        for index, levels in enumerate(sequence):
            if set(levels) != set(cell.inputs):
                raise CharacteriseError(f"{cell.full_name}: {where}, vector {index} sets {sorted(levels)}, not the inputs {list(cell.inputs)}")
    for state in cell.bistable:
        if state not in cell.sequence[:-1]:
            raise CharacteriseError(f"{cell.full_name}: the sequence never leaves the bistable state {when(cell, state)}")


def runs(cell: Cell) -> list[Run]:
    """The cell's sequence, for each bistable state a short run out of it with each storage node high,
    and the cell's short runs from DC."""
    check_sequence(cell)
    found = [Run(0, tuple(cell.sequence), None)]
    for state in cell.bistable:
        after = cell.sequence[cell.sequence.index(state) + 1]
        for high in cell.storage_nodes:
            found.append(Run(len(found), (state, after), high))
    for sequence in cell.still_runs:
        found.append(Run(len(found), tuple(sequence), None))
    return found


def edges(cell: Cell, run: Run) -> list[Edge]:
    found = []
    for index in range(1, len(run.sequence)):
        before, after = run.sequence[index - 1], run.sequence[index]
        moved = [pin for pin in cell.inputs if after[pin] != before[pin]]
        if len(moved) != 1:
            raise CharacteriseError(f"{cell.full_name}: vector {index} moves {len(moved)} inputs; each step must move one")
        race = any(before == start and after == end for start, end in cell.races)
        found.append(Edge(run.index, moved[0], bool(after[moved[0]]), index, race))
    return found


def schedule(cell: Cell) -> tuple[list[Edge], int]:
    """Every edge of every run copy, and the number of steps of the longest."""
    every = runs(cell)
    found = [edge for run in every for edge in edges(cell, run)]
    for pin in cell.inputs:
        for rising in (True, False):
            if not any(edge.pin == pin and edge.rising == rising for edge in found if edge.copy == 0):
                raise CharacteriseError(f"{cell.full_name}: the sequence has no {'rising' if rising else 'falling'} edge on {pin}")
    return found, max(len(run.sequence) for run in every)


def rests(cell: Cell) -> list[Rest]:
    """Every input state of the sequence, and a bistable one twice, once with each storage node high."""
    check_sequence(cell)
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


def kit_section(kit: str, section: str) -> tuple[str, ...]:
    """The lines of one .lib section of the kit's combined model library, with absolute include paths.
    Including them loads in well under a second, where .lib on the whole file takes about 7 s."""
    library = kit_library(kit)
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif words[0].lower() == ".endl" and inside:
            break
        elif inside and words[0].lower() == ".include":
            lines.append(f'.include "{library.parent / words[1].strip(chr(34))}"')
        elif inside and words[0].lower() == ".param":
            lines.append(line.strip())
    if not inside or not lines:
        raise CharacteriseError(f"{library} has no section {section}")
    return tuple(lines)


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


def pwl(cell: Cell, run: Run, pin: str) -> str:
    """A source that follows the run's sequence with straight ramps of the parameter ramp_ns. Step k
    starts at the parameter start_k, in seconds, so that each table point can have its own step lengths."""
    points = ["0", "{vdd}" if run.sequence[0][pin] else "0"]
    for edge in edges(cell, run):
        if edge.pin != pin:
            continue
        before, after = ("0", "{vdd}") if edge.rising else ("{vdd}", "0")
        points += [f"{{start_{edge.index}}}", before, f"{{start_{edge.index}+ramp_ns*1n}}", after]
    return "pwl(" + " ".join(points) + ")"


def level(port: str) -> str:
    """Supply ports: VPWR and the n-well tie VPB at vdd, the rest at ground."""
    return "{vdd}" if port in ("VPWR", "VPB") else "0"


def point_name(row: int, column: int) -> str:
    return f"{row}{column}"


def starts(lengths) -> list[float]:
    """Start of every step in ns, and the stop time last."""
    found = [0.0]
    for length in lengths:
        found.append(found[-1] + length)
    return found


def watched(cell: Cell, run: Run) -> list[tuple[str, str]]:
    """The outputs and storage nodes of a run copy, which must be still by the end of each step: a name
    for the measures and the node."""
    found = [(pin.lower(), run.port(pin)) for pin in cell.outputs]
    return found + [(node.lower(), f"xrun{run.index}.{node}") for node in cell.storage_nodes]


def point_measures(cell: Cell, corner: Corner, run: Run, row: int, column: int, lengths) -> list[str]:
    """Measures of one slew and load point: levels at each step end, each watched node at the end of the
    energy window, and for each edge the crossing of every output, its 20% to 80% time, the supply
    energy and the input charge."""
    half, low, high = DELAY_SHARE * corner.vdd, SLEW_LOW * corner.vdd, SLEW_HIGH * corner.vdd
    point = point_name(row, column)
    times = starts(lengths)
    lines = []
    for step, length in enumerate(lengths):
        lines.append(f'echo "len_{run.index}_{point}_{step} = {length * 1e-9:.6g}"')
    for step in range(len(run.sequence)):
        quiet, end = times[step] + ENERGY_SHARE * lengths[step], times[step + 1]
        for pin in cell.outputs:
            lines.append(f"meas tran lv_{run.index}_{step}_{pin.lower()}_{point} find v({run.port(pin)}) at={end - 0.01:g}n")
        for name, node in watched(cell, run):
            lines.append(f"meas tran w0_{run.index}_{step}_{name}_{point} find v({node}) at={quiet:g}n")
            lines.append(f"meas tran w1_{run.index}_{step}_{name}_{point} find v({node}) at={end - 0.01:g}n")
    for edge in edges(cell, run):
        start, length = times[edge.index], lengths[edge.index]
        direction = "rise" if edge.rising else "fall"
        source = run.port(edge.pin)
        for pin in cell.outputs:
            out = run.port(pin)
            tag = f"{edge.name}_{pin.lower()}_{point}"
            lines.append(f"meas tran d_{tag} trig v({source}) val={half:g} {direction}=1 td={start:g}n "
                         f"targ v({out}) val={half:g} cross=1 td={start:g}n")
            lines.append(f"meas tran tr_{tag} trig v({out}) val={low:g} rise=1 td={start:g}n "
                         f"targ v({out}) val={high:g} rise=1 td={start:g}n")
            lines.append(f"meas tran tf_{tag} trig v({out}) val={high:g} fall=1 td={start:g}n "
                         f"targ v({out}) val={low:g} fall=1 td={start:g}n")
        energy_end = start + ENERGY_SHARE * length
        lines.append(f"meas tran ea_{edge.name}_{point} find v(qsupply{run.index}) at={start - LEAD_NS:g}n")
        lines.append(f"meas tran eb_{edge.name}_{point} find v(qsupply{run.index}) at={energy_end:g}n")
        if (row, column) == (0, 0):
            lines.append(f"meas tran q_{edge.name} integ i(v{source.lower()}) from={start - LEAD_NS:g}n "
                         f"to={energy_end:g}n")
    return lines


# Each part is its own ngspice session, because every copy of the cell in a
# circuit is solved at every time step of every transient: the DC copies for
# leakage would triple the cost of the timing runs. The scan is the timing
# run's first session.
PARTS = ("static", "timing", "pulse")


def deck(cell: Cell, corner: Corner, netlist: Path, library: tuple[str, ...], part: str,
         run: Run | None = None, lengths: dict | None = None, pulse: int | None = None, stretch: int = 1,
         slews: tuple[float, ...] = SLEWS_NS) -> str:
    if part not in PARTS + ("scan",):
        raise CharacteriseError(f"no deck part '{part}'; the parts are {', '.join(PARTS)}")
    if part in ("timing", "scan") and run is None:
        raise CharacteriseError(f"the {part} deck is one run copy, and none was given")
    if part == "pulse" and pulse not in range(len(cell.pulses)):
        raise CharacteriseError(f"{cell.full_name} has no pulsed input {pulse}")
    if part == "timing" and lengths is None:
        raise CharacteriseError("the timing deck needs the step lengths of its scan")
    lines = [
        f"* {cell.full_name} characterisation at {corner.name}, {part}",
        *library,
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ramp_ns={slews[0] / (SLEW_HIGH - SLEW_LOW):g} load_pf={cell.loads[0]:g}",
    ]
    if part in ("timing", "scan"):
        lines.append(".param " + " ".join(f"start_{step}={step}n" for step in range(1, len(run.sequence))))
    if part == "timing":
        lines.append(f".option chgtol={CHARGE_TOLERANCE_C:g} trtol={TRUNCATION_TOLERANCE:g}")
    if part == "scan":
        # Trapezoidal steps of 200 ps ring by tens of mV on a lightly loaded output, which would read
        # as motion, so the scan integrates with Gear
        lines.append(".option method=gear")
    if part == "static":
        circuit, control = static_part(cell, corner)
    elif part == "pulse":
        circuit, control = pulse_part(cell, corner, pulse)
    else:
        circuit, control = timing_part(cell, corner, run, lengths if part == "timing" else None, netlist, stretch, slews)
    return "\n".join(lines + circuit + [".control", *control, "quit", ".endc", ".end", ""])


def copy_lines(cell: Cell, instance: str, port, inputs: dict[str, str], high: str | None = None,
               hold: str = ".ic") -> list[str]:
    """One copy of the cell with supplies and input sources of its own. port gives a port's node, and a
    copy that starts in a bistable state holds its high node with .ic or .nodeset."""
    lines = [f"{instance} {' '.join(map(port, cell.ports))} {cell.full_name}"]
    lines += [f"v{port(name).lower()} {port(name)} 0 {level(name)}" for name in cell.supplies]
    lines += [f"v{port(pin).lower()} {port(pin)} 0 {inputs[pin]}" for pin in cell.inputs]
    if high is not None:
        low = next(node for node in cell.storage_nodes if node != high)
        lines.append(f"{hold} v({instance}.{high})={{vdd}} v({instance}.{low})=0")
    return lines


def static_part(cell: Cell, corner: Corner) -> tuple[list[str], list[str]]:
    """DC copies held in each input state, and their power from every source."""
    lines = []
    for rest in rests(cell):
        inputs = {pin: "{vdd}" if rest.levels[pin] else "0" for pin in cell.inputs}
        lines += copy_lines(cell, f"xleak{rest.index}", rest.port, inputs, rest.high, ".nodeset")

    control = ["op"]
    for rest in rests(cell):
        power = " + ".join(f"v({rest.port(port)})*i(v{rest.port(port).lower()})" for port in cell.supplies + cell.inputs)
        control += [f"let {rest.measure} = -({power})", f"print {rest.measure}"]
        for node in cell.outputs + (cell.storage_nodes if rest.high else ()):
            probe = rest.port(node) if node in cell.outputs else f"xleak{rest.index}.{node}"
            control += [f"let {rest.node_measure(node)} = v({probe})", f"print {rest.node_measure(node)}"]
    return lines, control


def scan_file(point: str) -> str:
    return f"scan_{point}.txt"


def inner_nets(cell: Cell, netlist: Path) -> list[str]:
    """Every net of the extracted cell that is neither a port nor a storage node."""
    try:
        circuit = parse_netlist(Path(netlist).read_text(), str(netlist)).circuit(cell.full_name)
    except (OSError, NetlistError) as error:
        raise CharacteriseError(f"cannot read the nets of {netlist}: {error}") from None
    known = {name.lower() for name in cell.ports + cell.storage_nodes}
    return sorted({node.lower() for node in circuit.nodes} - known)


def timing_part(cell: Cell, corner: Corner, run: Run, lengths: dict | None,
                netlist: Path, stretch: int = 1, slews: tuple[float, ...] = SLEWS_NS) -> tuple[list[str], list[str]]:
    """One run copy, stepped over slew and load. Without step lengths this is the scan: steps of
    scan_step_ns times stretch at an adaptive time step, writing every net of the copy for each point."""
    count = len(run.sequence)
    inputs = {pin: pwl(cell, run, pin) for pin in cell.inputs}
    lines = copy_lines(cell, f"xrun{run.index}", run.port, inputs, run.high)
    if lengths is not None:
        for port in (port for port in cell.supplies if level(port) != "0"):
            lines.append(f"fsupply_{port.lower()}{run.index} 0 qsupply{run.index} v{run.port(port).lower()} 1")
        lines += [f"csupply{run.index} qsupply{run.index} 0 {MIRROR_F:g}",
                  f"rsupply{run.index} qsupply{run.index} 0 {MIRROR_OHM:g}"]
    for pin in cell.outputs:
        lines.append(f"cload_{run.port(pin).lower()} {run.port(pin)} 0 {{load_pf*1p}}")

    control = ["set wr_singlescale", "set wr_vecnames"] if lengths is None else []
    inner = inner_nets(cell, netlist) if lengths is None else []
    for row, slew in enumerate(slews):
        for column, load in enumerate(cell.loads):
            point = point_name(row, column)
            control += [f"alterparam ramp_ns={slew / (SLEW_HIGH - SLEW_LOW):g}", f"alterparam load_pf={load:g}"]
            if lengths is None:
                scan = scan_step_ns(slew, load) * stretch
                control += [f"alterparam start_{step}={step * scan * 1e-9:.9g}" for step in range(1, count)]
                control += ["reset", f"tran {TIME_STEP_PS}p {count * scan:g}n 0 {SCAN_MAX_STEP_PS}p"]
                probes = [f"v({node})" for _, node in watched(cell, run)]
                probes += [f"v(xrun{run.index}.{net})" for net in inner]
                control += [f"wrdata {scan_file(point)} {' '.join(probes)}", "destroy all"]
                continue
            times = starts(lengths[point])
            control += [f"alterparam start_{step}={times[step] * 1e-9:.9g}" for step in range(1, count)]
            control += ["reset", f"tran {TIME_STEP_PS}p {times[-1]:g}n"]
            control += point_measures(cell, corner, run, row, column, lengths[point])
            control.append("destroy all")
    return lines, control


def read_scan(text: str, where: str) -> tuple[list[str], list[list[float]]]:
    """Column names and rows of a wrdata file written with one time column and the vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacteriseError(f"{where} holds no scan")
    names, rows = lines[0], []
    if names[0].lower() != "time":
        raise CharacteriseError(f"{where} does not start with a time column")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise CharacteriseError(f"{where}, line {number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{where}, line {number}: a field is no number") from None
    return names, rows


def settle_times(rows: list[list[float]], count: int, step_ns: float, vdd: float, where: str,
                 banded: list[bool] | None = None) -> list[tuple[float, bool]]:
    """For each of count steps of step_ns, in ns from the step's start, when every column has settled.
    A banded column (an output or storage node) has settled once it stays within SETTLE_SHARE of vdd of
    its level at the step's end. Any other column (an inner net) has settled once it moves slower than
    INNER_RATE_SHARE of vdd per ns, because a stack node between two off devices drifts on leakage for tens
    of ns with no energy worth the wait. The sample after the last one outside counts, so the time is
    never early. Each time comes with whether the step is quiet, that is no banded column moves by half
    a supply."""
    band = SETTLE_SHARE * vdd
    banded = banded if banded is not None else [True] * (len(rows[0]) - 1 if rows else 0)
    found = []
    for step in range(count):
        begin, end = step * step_ns * 1e-9, (step + 1) * step_ns * 1e-9
        inside = [row for row in rows if begin <= row[0] < end]
        if len(inside) < 2:
            raise CharacteriseError(f"{where}: step {step} has {len(inside)} time points")
        final = inside[-1]
        settle = 0.0
        for previous, row in zip(inside, inside[1:]):
            span_ns = (row[0] - previous[0]) * 1e9
            for column, kind in enumerate(banded, 1):
                moving = (abs(previous[column] - final[column]) > band if kind
                          else abs(row[column] - previous[column]) > INNER_RATE_SHARE * vdd * span_ns)
                if moving:
                    settle = row[0] - begin
        if settle > (end - begin) / 2:
            raise StillMoving(f"{where}: the cell is still moving {settle * 1e9:.3g} ns into step {step}, "
                                    f"past half the scan's {step_ns:g} ns")
        quiet = all(abs(inside[0][column] - final[column]) < vdd / 2 for column, kind in enumerate(banded, 1) if kind)
        found.append((settle * 1e9, quiet))
    return found


def scan_step_ns(slew_ns: float, load_pf: float) -> float:
    return round(2 * (slew_ns / (SLEW_HIGH - SLEW_LOW) + SCAN_SETTLE_NS + SCAN_NS_PER_PF * load_pf), 3)


def step_length(settle_ns: float, ramp_ns: float) -> float:
    """A step long enough for the full input ramp and the settling, with a margin, on the step grid."""
    wanted = max(SETTLE_MARGIN * settle_ns, ramp_ns) + SETTLE_FLOOR_NS
    return math.ceil(round(wanted / STEP_GRID_NS, 6)) * STEP_GRID_NS


def scan_lengths(cell: Cell, corner: Corner, run: Run, folder: Path, stretch: int = 1,
                 slews: tuple[float, ...] = SLEWS_NS) -> dict[str, tuple[float, ...]]:
    """Step lengths of every point of a run copy from the scan files in folder."""
    count = len(run.sequence)
    lengths = {}
    for row, slew in enumerate(slews):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        for column in range(len(cell.loads)):
            point = point_name(row, column)
            path = Path(folder) / scan_file(point)
            try:
                text = path.read_text()
            except OSError as error:
                raise CharacteriseError(f"cannot read the scan {path}: {error.strerror or error}") from None
            names, rows = read_scan(text, str(path))
            banded = [name.lower() in {f"v({node.lower()})" for _, node in watched(cell, run)} for name in names[1:]]
            settles = settle_times(rows, count, scan_step_ns(slew, cell.loads[column]) * stretch, corner.vdd,
                                   f"{cell.full_name} at {corner.name}, run {run.index}, point {point}", banded)
            lengths[point] = tuple(max(step_length(settle, ramp if step else 0.0),
                                       QUIET_STEP_NS if quiet and step and column == 0 else 0.0)
                                   for step, (settle, quiet) in enumerate(settles))
    return lengths


def pulse_part(cell: Cell, corner: Corner, index: int) -> tuple[list[str], list[str]]:
    """The copy of one pulsed input, held in a bistable state until its pulse."""
    pin, high = list(cell.pulses.items())[index]
    start = pulse_start(cell)
    inputs = {other: pulse_pwl(index) if other == pin else ("{vdd}" if start[other] else "0") for other in cell.inputs}
    lines = copy_lines(cell, f"xpulse{index}", lambda port: f"{port}_p{index}", inputs, high)
    lines.append(f".param pw_{index}={PULSE_START_NS:g}")
    return lines, pulse_control(cell, corner, index)


def pulse_start(cell: Cell) -> dict:
    if not cell.bistable:
        raise CharacteriseError(f"{cell.full_name} has pulses but no bistable state to start them from")
    return cell.bistable[0]


def pulse_pwl(index: int) -> str:
    """A low pulse of width pw_INDEX ns between the starts of its two ramps, the ramps summed as they overlap."""
    width, ramp, start = f"pw_{index}", "ramp_ns", PULSE_START_NS
    bottom = f"{{vdd*(1-min({width},{ramp})/{ramp})}}"
    return (f"pwl(0 {{vdd}} {start:g}n {{vdd}} {{({start:g}+min({width},{ramp}))*1n}} {bottom} "
            f"{{({start:g}+max({width},{ramp}))*1n+1f}} {bottom} {{({start:g}+{width}+{ramp})*1n+2f}} {{vdd}})")


def pulse_widest(slew_ns: float) -> float:
    """A width in ns that must work: the whole ramp down and up, and 2 ns at the bottom."""
    return 2 * slew_ns / (SLEW_HIGH - SLEW_LOW) + 2.0


def pulse_control(cell: Cell, corner: Corner, index: int) -> list[str]:
    """Bisection of one input's pulse at each slew, in ngspice's control language. Each run lasts until
    PULSE_SETTLE_NS after its own pulse has ended, so a narrow pulse is not simulated for the widest."""
    lines = ["set numdgt=12"]
    node = f"v(xpulse{index}.{list(cell.pulses.values())[index]})"
    for row, slew in enumerate(SLEWS_NS):
        ramp, widest = slew / (SLEW_HIGH - SLEW_LOW), pulse_widest(slew)
        run = [f"let stop = ({PULSE_START_NS:g} + $width + {ramp:g} + {PULSE_SETTLE_NS:g}) * 1e-9", 'set stop = "$&stop"',
               "let read = stop - 1e-11", 'set read = "$&read"',
               f"alterparam pw_{index} = $width", "reset",
               f"tran {TIME_STEP_PS / 2:g}p $stop", f"meas tran final find {node} at=$read"]
        lines += [f"alterparam ramp_ns={ramp:g}", f"set width = {widest:g}", *run,
                  f"let reach_{index}_{row} = final", f"print reach_{index}_{row}", "destroy all",
                  "set low = 0", f"set high = {widest:g}",
                  f"repeat {PULSE_STEPS}",
                  "let middle = ($low + $high) / 2", 'set width = "$&middle"', *run,
                  f"if final < {corner.vdd / 2:g}", 'set high = "$width"', "else", 'set low = "$width"', "end",
                  "destroy all", "end",
                  f'echo "pulse_{index}_{row} = $high"']
    return lines


def read_measures(text: str) -> tuple[dict[str, float], set[str]]:
    """Every printed figure, and the names of the measures that failed. An ngspice error or a value that
    is no number raises."""
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line) and not FAILED.match(line)]
    if errors:
        raise CharacteriseError("ngspice reported: " + "; ".join(errors[:3]))
    failed = {(match[1] or match[2]).lower() for match in map(FAILED.match, text.splitlines()) if match}
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            name = match[1].lower()
            if not NUMBER.fullmatch(match[2]):
                raise CharacteriseError(f"{name} printed '{match[2]}', which is no number")
            value = float(match[2])
            if not math.isfinite(value):
                raise CharacteriseError(f"{name} is not finite")
            found[name] = value
    return found, failed


class Measures:
    """Looks figures up by name and fails on one that is missing or failed."""

    def __init__(self, found: dict[str, float], failed: set[str]):
        self.found, self.failed = found, failed

    def __getitem__(self, name: str) -> float:
        if name in self.failed:
            raise CharacteriseError(f"measure {name} failed")
        if name not in self.found:
            raise CharacteriseError(f"measure {name} was not printed")
        return self.found[name]


def settled(volts: float, vdd: float) -> int | None:
    """1 or 0 for a node within RAIL_SHARE of a rail, else None."""
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    if volts <= RAIL_SHARE * vdd:
        return 0
    return None


def output_levels(cell: Cell, corner: Corner, measures: Measures, run: Run, point: str) -> list[dict[str, int]]:
    levels = []
    for step in range(len(run.sequence)):
        found = {}
        for pin in cell.outputs:
            volts = measures[f"lv_{run.index}_{step}_{pin.lower()}_{point}"]
            found[pin] = settled(volts, corner.vdd)
            if found[pin] is None:
                raise CharacteriseError(f"{pin} is at {volts:.3f} V at the end of step {step} of run {run.index} "
                                        f"(point {point}), so the cell has not settled")
        levels.append(found)
    return levels


def holds(expression: str, levels: dict[str, int]) -> bool:
    """A Liberty expression of input pins (!, &, |, parentheses) at the given levels."""
    text = re.sub(r"[A-Za-z_]\w*", lambda match: str(levels[match[0]]) if match[0] in levels else "?", expression)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if "?" in text or not re.fullmatch(r"[01()\s]*(?:(?:not|and|or)[01()\s]*)*", text):
        raise CharacteriseError(f"cannot evaluate '{expression}' at {levels}")
    return bool(eval(text, {"__builtins__": {}}))


def check_function(cell: Cell, run: Run, levels: list[dict[str, int]], point: str) -> None:
    """The outputs at each step end must be what the latch group says, and after a race exactly one
    of a complementary pair is high. This is our own check of the cell's logic, which covers the
    evaluating step that a nominal netlist cannot show to signoff."""
    state = None
    if run.high is not None:
        if sorted(levels[0].values()) != [0, 1]:
            raise CharacteriseError(f"run {run.index} starts with {run.high} high but its outputs are {levels[0]} (point {point})")
        state = levels[0]
    for step, inputs in enumerate(run.sequence):
        clear, preset = (holds(cell.state[key], inputs) for key in ("clear", "preset"))
        race = step > 0 and any(run.sequence[step - 1] == start and inputs == end for start, end in cell.races)
        if clear and preset:
            internal = {"IQ": cell.state["clear_preset_var1"] == "H", "IQN": cell.state["clear_preset_var2"] == "H"}
        elif clear or preset:
            internal = {"IQ": preset, "IQN": clear}
        elif race:
            internal = None
        else:
            internal = "hold"

        observed = levels[step]
        if internal is None:
            if sorted(observed.values()) != [0, 1]:
                raise CharacteriseError(f"after the race at step {step} of run {run.index} (point {point}) the outputs are "
                                        f"{observed}, not one high and one low")
            state = observed
            continue
        wanted = state if internal == "hold" else {pin: int(internal[cell.functions[pin]]) for pin in cell.outputs}
        if wanted is None:
            raise CharacteriseError(f"run {run.index} holds at step {step} with no state before it")
        if observed != wanted:
            raise CharacteriseError(f"at step {step} of run {run.index} (point {point}) the outputs are {observed}, "
                                    f"where the function gives {wanted}")
        state = observed


def check_logic(cell: Cell, run: Run, levels: list[dict[str, int]], point: str) -> None:
    """A cell with no state: every output at each step end is its function of the inputs."""
    for step, inputs in enumerate(run.sequence):
        wanted = {pin: int(holds(cell.functions[pin], inputs)) for pin in cell.outputs}
        if levels[step] != wanted:
            raise CharacteriseError(f"at step {step} of run {run.index} (point {point}) the outputs are {levels[step]}, "
                                    f"where the function gives {wanted}")


def leakage(cell: Cell, corner: Corner, measures: Measures) -> dict[str, float]:
    by_state = {}
    for rest in rests(cell):
        state = when(cell, rest.levels)
        levels = {node: settled(measures[rest.node_measure(node)], corner.vdd)
                  for node in cell.outputs + (cell.storage_nodes if rest.high else ())}
        drifted = [node for node, value in levels.items() if value is None]
        if drifted:
            raise CharacteriseError(f"{', '.join(drifted)} not at a rail in the DC state {state}")
        if rest.high and levels[rest.high] != 1:
            raise CharacteriseError(f"the DC state {state} lost its stored value ({rest.high} is not high)")
        by_state.setdefault(state, []).append(measures[rest.measure])
    return {state: sum(watts) / len(watts) for state, watts in by_state.items()}


def standing(cell: Cell, corner: Corner, measures: Measures, run: Run, step: int, point: str) -> float:
    """DC power of the state in which a step of a run copy ends, from the static session. In a bistable
    state the storage node that the step leaves high picks the copy."""
    levels = run.sequence[step]
    high = None
    if levels in cell.bistable:
        high = next((node for node in cell.storage_nodes
                     if settled(measures[f"w1_{run.index}_{step}_{node.lower()}_{point}"], corner.vdd) == 1), None)
        if high is None:
            raise CharacteriseError(f"no storage node is high at the end of step {step} of run {run.index} (point {point})")
    for rest in rests(cell):
        if rest.levels == levels and rest.high == high:
            return measures[rest.measure]
    raise CharacteriseError(f"the static session holds no state {when(cell, levels)}")


def supply_energy(measures: Measures, edge: Edge, point: str, window: float, vdd: float) -> float:
    """Energy from the supplies at vdd over the window after an edge, from the mirror capacitor's voltage
    at its ends.
    The mirror holds i(VPWR) flowing into its node, which is negative while the supply delivers, and
    the resistor drains the capacitor's level over the window."""
    start, end = measures[f"ea_{edge.name}_{point}"], measures[f"eb_{edge.name}_{point}"]
    return -vdd * (MIRROR_F * (end - start) + (start + end) / 2 / MIRROR_OHM * window)


def step_lengths(measures: Measures, run: Run, point: str) -> list[float]:
    """The step lengths, in s, that a run copy's timing session printed for a point."""
    lengths = [measures[f"len_{run.index}_{point}_{step}"] for step in range(len(run.sequence))]
    if not all(0 < length < 1e-6 for length in lengths):
        raise CharacteriseError(f"run {run.index} at point {point} has step lengths {lengths}, outside 0 to 1 us")
    return lengths


def moved(cell: Cell, corner: Corner, measures: Measures, run: Run, point: str, step: int) -> tuple[str, float]:
    """The output or storage node that moves most over the last tenth of a step, and by how much."""
    found = [(measures[f"w1_{run.index}_{step}_{name}_{point}"] - measures[f"w0_{run.index}_{step}_{name}_{point}"], name)
             for name, _ in watched(cell, run)]
    volts, name = max(found, key=lambda item: abs(item[0]))
    return name, volts


def moving_steps(cell: Cell, corner: Corner, measures: Measures, run: Run,
                 slews: tuple[float, ...] = SLEWS_NS) -> set[tuple[str, int]]:
    """The points and steps of a run copy in which a watched node moves more than SETTLE_SHARE of vdd over
    the last tenth of the step."""
    return {(point_name(row, column), step)
            for row in range(len(slews)) for column in range(len(cell.loads)) for step in range(len(run.sequence))
            if abs(moved(cell, corner, measures, run, point_name(row, column), step)[1]) > SETTLE_SHARE * corner.vdd}


def check_still(cell: Cell, corner: Corner, measures: Measures, run: Run, point: str) -> None:
    """Every output and storage node must move less than SETTLE_SHARE of vdd over the last tenth of each
    step, where the standing power is read."""
    for step in range(len(run.sequence)):
        name, volts = moved(cell, corner, measures, run, point, step)
        if abs(volts) > SETTLE_SHARE * corner.vdd:
            raise CharacteriseError(f"{name} of run {run.index} moves {volts:+.4f} V in the last tenth of step {step} "
                                    f"(point {point}), so the step is too short for the energy")


def figures(cell: Cell, corner: Corner, measures: Measures, slews: tuple[float, ...] = SLEWS_NS) -> Figures:
    every, _ = schedule(cell)
    result = Figures(cell, corner, leakage=leakage(cell, corner, measures))

    # input capacitance: charge over swing at the fastest slew and lightest load
    for pin in cell.inputs:
        for rising, table in ((True, result.rise_capacitance), (False, result.fall_capacitance)):
            charges = [abs(measures[f"q_{edge.name}"]) for edge in every if edge.copy == 0 and edge.pin == pin and edge.rising == rising]
            table[pin] = sum(charges) / len(charges) / corner.vdd

    shape = (len(slews), len(cell.loads))
    delay, transition, output_energy, input_energy = {}, {}, {}, {}
    for row, column in ((row, column) for row in range(shape[0]) for column in range(shape[1])):
        point = point_name(row, column)
        load = cell.loads[column] * 1e-12
        for run in runs(cell):
            lengths = step_lengths(measures, run, point)
            check_still(cell, corner, measures, run, point)
            levels = output_levels(cell, corner, measures, run, point)
            if cell.state:
                check_function(cell, run, levels, point)
            else:
                check_logic(cell, run, levels, point)
            for edge in edges(cell, run):
                before, after = levels[edge.index - 1], levels[edge.index]
                moved = [pin for pin in cell.outputs if before[pin] != after[pin]]
                # The charge that a rising output has drawn into its load by the window's end comes off,
                # not the full CV2, so a load still settling there does not read as internal energy
                length = lengths[edge.index]
                energy = supply_energy(measures, edge, point, ENERGY_SHARE * length + LEAD_NS * 1e-9, corner.vdd)
                energy -= standing(cell, corner, measures, run, edge.index, point) * (ENERGY_SHARE * length + LEAD_NS * 1e-9)
                for pin in moved:
                    if after[pin]:
                        swing = (measures[f"w0_{run.index}_{edge.index}_{pin.lower()}_{point}"]
                                 - measures[f"lv_{run.index}_{edge.index - 1}_{pin.lower()}_{point}"])
                        energy -= load * corner.vdd * swing
                if not moved:
                    if column == 0:
                        input_energy.setdefault((edge.pin, edge.rising), {}).setdefault(row, []).append(energy)
                    continue
                if edge.race:
                    continue
                for pin in moved:
                    arc = Arc(edge.pin, edge.rising, pin, bool(after[pin]))
                    tag = f"{edge.name}_{pin.lower()}_{point}"
                    seconds = measures[f"d_{tag}"]
                    slew = measures[f"{'tr' if arc.output_rising else 'tf'}_{tag}"]
                    # A slow input can be passed at half swing by a fast output, so a delay may be
                    # negative, but never by more than the half ramp before the crossing.
                    half_ramp = DELAY_SHARE * slews[row] / (SLEW_HIGH - SLEW_LOW) * 1e-9
                    if not -half_ramp < seconds < length or not 0 < slew < length:
                        raise CharacteriseError(f"{arc.related} to {pin} at point {point}: delay {seconds:.4g} s and slew "
                                                f"{slew:.4g} s are outside the step")
                    delay.setdefault(arc, {}).setdefault((row, column), []).append(seconds)
                    transition.setdefault(arc, {}).setdefault((row, column), []).append(slew)
                    key = (pin, edge.pin, arc.output_rising)
                    output_energy.setdefault(key, {}).setdefault((row, column), []).append(energy / len(moved))

    # worst over an arc's instances for timing, mean for energy
    for arc, table in delay.items():
        result.delay[arc] = grid(table, shape, max, f"delay {arc}")
        result.transition[arc] = grid(transition[arc], shape, max, f"transition {arc}")
    for key, table in output_energy.items():
        result.output_energy[key] = grid(table, shape, mean, f"energy {key}")
    for key, rows in input_energy.items():
        result.input_energy[key] = [mean(rows[row]) for row in range(shape[0])]

    for index, (pin, high) in enumerate(cell.pulses.items()):
        widths = []
        for row, slew in enumerate(SLEWS_NS):
            if settled(measures[f"reach_{index}_{row}"], corner.vdd) != 0:
                raise CharacteriseError(f"a low pulse of {pulse_widest(slew):g} ns on {pin} at slew {slew:g} ns "
                                        f"does not bring {high} low, so the bisection has no bracket")
            widths.append(measures[f"pulse_{index}_{row}"] * 1e-9 * PULSE_GUARD)
        result.pulse[pin] = widths
    return result


def mean(values):
    return sum(values) / len(values)


def grid(table: dict, shape: tuple[int, int], pick, what: str) -> list[list[float]]:
    missing = [point for point in ((row, column) for row in range(shape[0]) for column in range(shape[1])) if point not in table]
    if missing:
        raise CharacteriseError(f"{what} was not seen at slew and load points {missing}")
    return [[pick(table[row, column]) for column in range(shape[1])] for row in range(shape[0])]


def spice_init(kit: str) -> str:
    init = Path(os.environ.get("PDK_ROOT", "")) / kit / "libs.tech" / "combined" / "spinit"
    try:
        text = init.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the kit's spinit {init}: {error.strerror or error}") from None
    return text.rstrip("\n") + "\nset num_threads=1\n"


def session(text: str, folder: Path, kit: str, where: str) -> str:
    """One ngspice session on one thread in a run folder of its own, with the kit's spinit: what it
    printed. A missing ngspice, a hang or a non-zero exit raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")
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
        raise CharacteriseError(f"{where}: ngspice did not finish in {TIMEOUT_S} s") from None
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise CharacteriseError(f"{where}: ngspice exited {done.returncode}; see {folder / 'run.log'}")
    return done.stdout


def measure(cell: Cell, corner: Corner, netlist: Path, folder: Path, part: str, kit: str = "sky130A",
            slews: tuple[float, ...] = SLEWS_NS) -> tuple[dict, set]:
    """One part's ngspice session in a run folder of its own: what it printed, and what failed. The
    timing part is run at slews, and the pulse part always at SLEWS_NS."""
    library = kit_section(kit, corner.process)
    check_netlist(netlist, cell)
    where = f"{cell.full_name} at {corner.name}, {part}"
    if part == "static":
        output = session(deck(cell, corner, netlist, library, part), folder, kit, where)
        return read_output(output, where, folder)

    # A session for each pulsed input and for each run copy, because every
    # copy in a circuit is solved at every time step of every transient
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    found, failed = {}, set()
    if part == "pulse":
        for index, pin in enumerate(cell.pulses):
            output = session(deck(cell, corner, netlist, library, part, pulse=index), folder / pin, kit, f"{where} of {pin}")
            values, missed = read_output(output, f"{where} of {pin}", folder / pin)
            found.update(values)
            failed |= missed
        return found, failed
    for run in runs(cell):
        scan = folder / f"run{run.index}_scan"
        for stretch in (2 ** count for count in range(SCAN_STRETCHES + 1)):
            session(deck(cell, corner, netlist, library, "scan", run, stretch=stretch, slews=slews), scan, kit,
                    f"{where} scan of run {run.index}")
            try:
                lengths = scan_lengths(cell, corner, run, scan, stretch, slews)
                break
            except StillMoving:
                if stretch == 2 ** SCAN_STRETCHES:
                    raise
        # A race near balance can resolve later at a 10 ps step than in the scan, so a step found
        # still moving is run again twice as long
        for attempt in range(SCAN_STRETCHES + 1):
            output = session(deck(cell, corner, netlist, library, part, run, lengths, slews=slews),
                             folder / f"run{run.index}", kit, f"{where} of run {run.index}")
            values, missed = read_output(output, f"{where} of run {run.index}", folder / f"run{run.index}")
            moving = moving_steps(cell, corner, Measures(values, missed), run, slews)
            if not moving or attempt == SCAN_STRETCHES:
                break
            lengths = {point: tuple(length * (2 if (point, step) in moving else 1) for step, length in enumerate(steps))
                       for point, steps in lengths.items()}
        found.update(values)
        failed |= missed
    return found, failed


def read_output(output: str, where: str, folder: Path) -> tuple[dict, set]:
    try:
        return read_measures(output)
    except CharacteriseError as error:
        raise CharacteriseError(f"{where}: {error}; see {Path(folder) / 'run.log'}") from None


def parts(cell: Cell) -> list[str]:
    return [part for part in PARTS if part != "pulse" or cell.pulses]


def combine(cell: Cell, corner: Corner, results: list[tuple[dict, set]], slews: tuple[float, ...] = SLEWS_NS) -> Figures:
    found, failed = {}, set()
    for values, missed in results:
        found.update(values)
        failed |= missed
    try:
        return figures(cell, corner, Measures(found, failed), slews)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.full_name} at {corner.name}: {error}") from None


def characterise(cell: Cell, corner: Corner, netlist: Path, folder: Path, kit: str = "sky130A") -> Figures:
    """Every part in turn, each in a subfolder of folder."""
    results = [measure(cell, corner, netlist, Path(folder) / part, part, kit) for part in parts(cell)]
    return combine(cell, corner, results)
