"""Mismatch decks of the latch-type cells: responses, balance currents and the resolution time."""

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from efmir.cells import Cell
from efmir.characterise import (NGSPICE_ERROR, SLEW_HIGH, SLEW_LOW, SLEWS_NS, TIME_STEP_PS, CharacteriseError,
                                check_netlist, session)
from efmir import characterise
from efmir.reference import ReferenceError, groups

# Release: every input leaves its reset level at RELEASE_NS on a 0.05 ns edge
RELEASE_NS = 0.5
RAMP_NS = SLEWS_NS[1] / (SLEW_HIGH - SLEW_LOW)

# Balance current, drawn out of the left storage node and pushed into the
# right one, bisected over +-BRACKET_UA. The sign of left minus right is read
# DECIDE_NS after the release. At ss, -55 C a read at 2.5 ns moved 32
# instances' balance by at most one step against a read at 5 ns, and one at
# 1.5 ns by up to four. The nominal cell gives the binding offset, so it is
# read later and bisected finer.
BRACKET_UA = 32.0
INSTANCE_STEPS = 12
DECIDE_NS = 2.5
NOMINAL_STEPS = 16
NOMINAL_DECIDE_NS = 5.0

# Resolution fit. Instances far from balance resolve early, while the common
# mode still falls, and their times follow a tau four times shorter than the
# one at the metastable point (ss, -55 C: 0.23 against 0.5 to 1.1 ns). The
# fit therefore uses the TAIL_INSTANCES nearest balance, balanced again to
# about 0.3 pA in a window FINE_WIDEN coarse steps either side, then run
# TAIL_UA off balance.
FIT_INSTANCES = 64
TAIL_INSTANCES = 8
FINE_WIDEN = 2
FINE_STEPS = 18
FINE_DECIDE_NS = 12.0
TAIL_UA = (1e-3, 1e-4, 1e-5)
TAIL_WINDOW_NS = 30.0
UNRESOLVED_SHARE = 1e-6
REFERENCE_UA = 1.0

# An output within this share of vdd of a rail has settled
RAIL_SHARE = 0.1

MARKER = re.compile(r"^(response|balance|fine|tail)\s+(\d+)\s*(.*)$")
PRINTED = re.compile(r"^(lo|hi)(\d+)\s*=\s*(\S+)$")


class PufError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    """Models, temperature and supply of one session: the model lines come from the kit's library or from signoff's header."""

    name: str
    models: tuple[str, ...]
    temp: float
    vdd: float
    mismatch: bool = True

    def header(self) -> list[str]:
        lines = list(self.models)
        if not self.mismatch:
            lines.append(".param MC_MM_SWITCH=0")
        return lines + [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]


@dataclass(frozen=True)
class Instance:
    """One mismatch instance: a word of bits, each with its response and balance current, and for the
    instances of a fit nearest balance the fine balance and the runs just off it."""

    number: int
    seed: int
    bits: tuple[int, ...] = ()
    balance_ua: tuple[float, ...] = ()
    fine_ua: float | None = None
    tail: tuple[tuple[float, float, float], ...] = ()


@dataclass(frozen=True)
class Resolution:
    t0_ns: float
    tau_ns: float
    settle_ns: float
    sigma_ua: float
    mean_ua: float
    lines: int
    resolution_ns: float


def instance_seeds(sample: int, count: int) -> list[int]:
    """Seeds of a sample's instances: sample K takes the K-th block of count seeds from 1. ngspice refuses seed 0."""
    if sample < 1 or count < 1:
        raise PufError(f"sample {sample} of {count} instances: both must be 1 or more")
    return [(sample - 1) * count + index + 1 for index in range(count)]


def kit_section(kit: str, section: str) -> tuple[str, ...]:
    try:
        return characterise.kit_section(kit, section)
    except CharacteriseError as error:
        raise PufError(str(error)) from None


def read_signoff_header(path: Path) -> tuple[tuple[str, ...], int | None, bool]:
    """signoff's header without its seed line, the seed, and whether mismatch is on. A loop of instances
    seeds each one itself, because .option seed makes every reset return to the same sample."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PufError(f"cannot read the header {path}: {error.strerror or error}") from None
    kept, seed, switch = [], None, None
    for line in text.splitlines():
        found = re.match(r"\s*\.option\s+seed\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if found:
            if not found[1].isdigit():
                raise PufError(f"{path}: cannot read the seed in '{line.strip()}'")
            seed = int(found[1])
            continue
        found = re.match(r"\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if found:
            if found[1] not in ("0", "1"):
                raise PufError(f"{path}: cannot read '{line.strip()}'")
            switch = found[1] == "1"
        kept.append(line)
    if switch is None:
        raise PufError(f"{path} does not set MC_MM_SWITCH, so a sample cannot be told from a nominal run")
    if switch and seed is None:
        raise PufError(f"{path} turns mismatch on but gives no .option seed")
    return tuple(kept), seed, switch


def port_nodes(cell: Cell, bit: int) -> list[str]:
    """Nodes of one bit's ports: inputs on the release sources, Q on the loaded output, supplies on the rails."""
    if len(cell.outputs) != 2 or not cell.reset:
        raise PufError(f"{cell.full_name} is not a latch-type cell with a reset and two outputs")
    nodes = []
    for port in cell.ports:
        if port in cell.inputs:
            nodes.append("rise" if cell.reset[port] == 0 else "fall")
        elif port == cell.outputs[0]:
            nodes.append(f"q{bit}")
        elif port == cell.outputs[1]:
            nodes.append(f"qn{bit}")
        elif port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        else:
            nodes.append("0")
    return nodes


def circuit(cell: Cell, netlist: Path, width: int, balance: bool) -> list[str]:
    """One word of width bits. Q carries the largest Liberty load and QN is open, the worst legal split."""
    start, end = RELEASE_NS, RELEASE_NS + RAMP_NS
    lines = [
        f'.include "{Path(netlist).resolve()}"',
        "vpwr vpwr 0 {vdd}",
        f"vrise rise 0 pwl(0 0 {start:g}n 0 {end:g}n {{vdd}})",
        f"vfall fall 0 pwl(0 {{vdd}} {start:g}n {{vdd}} {end:g}n 0)",
    ]
    for bit in range(width):
        lines.append(f"x{bit} {' '.join(port_nodes(cell, bit))} {cell.full_name}")
        lines.append(f"cload{bit} q{bit} 0 {cell.loads[-1]:g}p")
        if balance:
            lines.append(f"ibal{bit} x{bit}.{cell.storage_nodes[0]} x{bit}.{cell.storage_nodes[1]} 0")
    return lines


def response_lines(width: int, stop_ns: float) -> tuple[list[str], list[str]]:
    """One transient to stop_ns and both outputs' levels there, never a crossing time, because near
    balance an output can cross half supply and fall back."""
    lines = [f"tran {TIME_STEP_PS}p {stop_ns + TIME_STEP_PS / 1000:g}n"]
    fields = []
    for bit in range(width):
        lines += [f"meas tran lq{bit} find v(q{bit}) at={stop_ns:g}n", f'set lq{bit} = "$&lq{bit}"',
                  f"meas tran lqn{bit} find v(qn{bit}) at={stop_ns:g}n", f'set lqn{bit} = "$&lqn{bit}"']
        fields += [f"$lq{bit}", f"$lqn{bit}"]
    return lines, fields


def bisection_lines(cell: Cell, width: int, steps: int, decide_ns: float) -> list[str]:
    """Bisection of every bit's balance current at once, from the bounds lo and hi. The bounds live in
    the const plot, which every transient can see, and alter takes them at full precision."""
    decide = RELEASE_NS + decide_ns
    left, right = cell.storage_nodes
    lines = [f"repeat {steps}", "setplot const"]
    for bit in range(width):
        lines += [f"let mid{bit} = (lo{bit} + hi{bit}) / 2", f"alter ibal{bit} dc = mid{bit}"]
    lines.append(f"tran {TIME_STEP_PS}p {decide + TIME_STEP_PS / 1000:g}n")
    for bit in range(width):
        lines += [f"meas tran vl{bit} find v(x{bit}.{left}) at={decide:g}n",
                  f"meas tran vr{bit} find v(x{bit}.{right}) at={decide:g}n",
                  f"let low{bit} = vl{bit} lt vr{bit}", f'set low{bit} = "$&low{bit}"']
    lines.append("setplot const")
    for bit in range(width):
        lines += [f"if $low{bit}", f"let hi{bit} = mid{bit}", "else", f"let lo{bit} = mid{bit}", "end"]
    return lines + ["destroy all", "end"]


def printed_bounds(width: int) -> list[str]:
    return ["setplot const", "print " + " ".join(f"lo{bit} hi{bit}" for bit in range(width))]


def balance_lines(cell: Cell, width: int, steps: int, decide_ns: float) -> list[str]:
    lines = ["setplot const"]
    for bit in range(width):
        lines += [f"let lo{bit} = {-BRACKET_UA * 1e-6:g}", f"let hi{bit} = {BRACKET_UA * 1e-6:g}"]
    return lines + bisection_lines(cell, width, steps, decide_ns)


def fine_lines(cell: Cell, steps: int) -> list[str]:
    """A second bisection of bit 0 in a window around the result of the first one's steps, read later."""
    widen = FINE_WIDEN * step_ua(steps) * 1e-6
    return ["setplot const", f"let lo0 = lo0 - {widen:g}", f"let hi0 = hi0 + {widen:g}",
            *bisection_lines(cell, 1, FINE_STEPS, FINE_DECIDE_NS)]


def tail_sign(cell: Cell) -> int:
    """The side of balance on which the loaded output Q rises, so that its settling is the slower one."""
    return 1 if cell.q_from == cell.storage_nodes[0] else -1


def tail_lines(cell: Cell, number: int, vdd: float) -> list[str]:
    """Runs of bit 0 TAIL_UA off its fine balance: when the storage nodes are half a supply apart, and
    when both outputs last reach their final levels (Q above 90% of vdd, QN below 10%)."""
    left, right = cell.storage_nodes
    stop = RELEASE_NS + TAIL_WINDOW_NS
    lines = []
    for index, offset in enumerate(TAIL_UA):
        lines += ["setplot const", f"let amps = (lo0 + hi0) / 2 + {tail_sign(cell) * offset * 1e-6:g}",
                  "alter ibal0 dc = amps", f"tran {TIME_STEP_PS}p {stop:g}n",
                  f"let split = abs(v(x0.{left}) - v(x0.{right}))",
                  f"meas tran ts when split={vdd / 2:g} rise=1", 'set ts = "$&ts"',
                  f"let unread = (v(q0) lt {(1 - RAIL_SHARE) * vdd:g}) + (v(qn0) gt {RAIL_SHARE * vdd:g})",
                  "meas tran tv when unread=0.5 fall=last", 'set tv = "$&tv"',
                  f'echo "tail {number} {index} $ts $tv"', "destroy all"]
    return lines


def control(cell: Cell, conditions: Conditions, width: int, seeds: list[int], stop_ns: float | None = None,
            steps: int | None = None, decide_ns: float = DECIDE_NS, tails: int = 0) -> list[str]:
    """A loop over instances, each seeded and reset, then given a response run, a bisection, or both;
    the first tails instances also get a fine bisection and the runs off balance."""
    lines = [".control", "set num_threads=1", "set numdgt=15"]
    for number, seed in enumerate(seeds):
        lines += [f"* instance {number}", f"setseed {seed}", "reset"]
        if stop_ns is not None:
            response, fields = response_lines(width, stop_ns)
            lines += response + [f'echo "response {number} {" ".join(fields)}"', "destroy all"]
        if steps is not None:
            lines += balance_lines(cell, width, steps, decide_ns)
            lines += [f'echo "balance {number}"', *printed_bounds(width)]
        if number < tails and steps is not None:
            lines += fine_lines(cell, steps) + [f'echo "fine {number}"', *printed_bounds(1)]
            lines += tail_lines(cell, number, conditions.vdd)
    return lines + ["quit", ".endc", ".end", ""]


def deck(cell: Cell, netlist: Path, conditions: Conditions, width: int, seeds: list[int], title: str,
         stop_ns: float | None = None, steps: int | None = None, decide_ns: float = DECIDE_NS,
         tails: int = 0) -> str:
    lines = [f"* {cell.full_name} {title} at {conditions.name}, {len(seeds)} instances of {width} bits",
             *conditions.header(),
             *circuit(cell, netlist, width, balance=steps is not None)]
    return "\n".join(lines + control(cell, conditions, width, seeds, stop_ns, steps, decide_ns, tails))


def run(text: str, folder: Path, kit: str = "sky130A") -> str:
    """One ngspice session of a deck: its printed output. Any error line fails it too."""
    try:
        output = session(text, folder, kit, f"the deck in {folder}")
    except CharacteriseError as error:
        raise PufError(str(error)) from None
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise PufError(f"{'; '.join(errors[:3])}; see {Path(folder) / 'run.log'}")
    return output


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PufError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise PufError(f"{where}: '{text}' is not finite")
    return value


def bit_of(q: float, qn: float, vdd: float, where: str) -> int:
    high, low = (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd
    if q >= high and qn <= low:
        return 1
    if q <= low and qn >= high:
        return 0
    raise PufError(f"{where} has not resolved: Q {q:.3f} V, QN {qn:.3f} V")


def read_output(text: str) -> dict:
    """{(kind, instance[, run]): fields} from the marked lines. The bounds that print after a balance or
    fine marker are that bisection's fields."""
    found, bounds = {}, None
    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            kind, fields = marker[1], marker[3].split()
            key = (kind, int(marker[2]))
            if kind == "tail":
                key += (fields.pop(0) if fields else "",)
            if key in found:
                raise PufError(f"instance {marker[2]} printed two {kind} lines")
            found[key] = fields if kind in ("response", "tail") else {}
            bounds = found[key] if kind in ("balance", "fine") else None
            continue
        printed = PRINTED.match(line)
        if printed and bounds is not None:
            bounds[(printed[1], int(printed[2]))] = printed[3]
    return found


def bounds_ua(fields: dict, bit: int, width_ua: float, where: str) -> tuple[float, float]:
    try:
        low, high = (number(fields[(side, bit)], where) * 1e6 for side in ("lo", "hi"))
    except KeyError:
        raise PufError(f"{where}: the bisection printed no bounds for bit {bit}") from None
    if not math.isclose(high - low, width_ua, rel_tol=1e-6):
        raise PufError(f"{where}: the bisection ended on [{low:g}, {high:g}] uA, not on one step of {width_ua:g} uA")
    return low, high


def balance_ua(low: float, high: float, steps: int, where: str) -> float:
    """The middle of the last interval of a bisection from +-BRACKET_UA. An end on the bracket's edge
    means the balance lies outside it."""
    step = step_ua(steps)
    if low < -BRACKET_UA + step / 2 or high > BRACKET_UA - step / 2:
        raise PufError(f"{where}: the balance current lies outside +-{BRACKET_UA:g} uA")
    return (low + high) / 2


def read_echoes(text: str, seeds: list[int], width: int, vdd: float, steps: int | None = None,
                responses: bool = True, tails: int = 0) -> list[Instance]:
    """Every instance's printed results, in order; a missing, doubled or garbled one raises."""
    found = read_output(text)
    instances = []
    for index, seed in enumerate(seeds):
        where = f"instance {index} (seed {seed})"
        bits, balance, fine, tail = [], [], None, []
        if responses:
            fields = found.get(("response", index))
            if fields is None or len(fields) != 2 * width:
                raise PufError(f"{where}: no complete response line")
            for bit in range(width):
                q, qn = (number(value, where) for value in fields[2 * bit:2 * bit + 2])
                bits.append(bit_of(q, qn, vdd, f"{where}, bit {bit}"))

        if steps is not None:
            fields = found.get(("balance", index))
            if fields is None:
                raise PufError(f"{where}: no balance was printed")
            for bit in range(width):
                low, high = bounds_ua(fields, bit, 2 * BRACKET_UA / 2 ** steps, where)
                balance.append(balance_ua(low, high, steps, f"{where}, bit {bit}"))

        if index < tails:
            fields = found.get(("fine", index))
            if fields is None:
                raise PufError(f"{where}: no fine balance was printed")
            coarse = step_ua(steps)
            window = (balance[0] - (FINE_WIDEN + 0.5) * coarse, balance[0] + (FINE_WIDEN + 0.5) * coarse)
            step = (window[1] - window[0]) / 2 ** FINE_STEPS
            low, high = bounds_ua(fields, 0, step, where)
            if low < window[0] + step / 2 or high > window[1] - step / 2:
                raise PufError(f"{where}: the fine balance lies on the edge of its window {window[0]:g} to {window[1]:g} uA")
            fine = (low + high) / 2
            for position, offset in enumerate(TAIL_UA):
                fields = found.get(("tail", index, str(position)))
                if fields is None or len(fields) != 2:
                    raise PufError(f"{where}: no complete run {offset:g} uA off balance")
                parted, valid = (number(value, where) * 1e9 for value in fields)
                tail.append((offset, parted - (RELEASE_NS + RAMP_NS / 2), valid - parted))
        instances.append(Instance(index, seed, tuple(bits), tuple(balance), fine, tuple(tail)))
    return instances


def step_ua(steps: int) -> float:
    return 2 * BRACKET_UA / 2 ** steps


def predicted_bit(cell: Cell, balance: float) -> int:
    """The response that a balance current implies. A negative balance current pushes charge into the left
    node, so without it the left node falls."""
    left_falls = balance < 0
    return int(left_falls) if cell.q_from == cell.storage_nodes[0] else int(not left_falls)


def disagreements(cell: Cell, instances: list[Instance], steps: int) -> list[str]:
    """Bits whose response differs from the sign of their balance current, more than two steps from balance.
    Closer than that the two reads, at different times, may part either way."""
    found = []
    for instance in instances:
        for bit, (response, balance) in enumerate(zip(instance.bits, instance.balance_ua)):
            if response != predicted_bit(cell, balance) and abs(balance) > 2 * step_ua(steps):
                found.append(f"instance {instance.number} bit {bit}: response {response}, balance {balance:+.4f} uA")
    return found


def line(points: list[tuple[float, float]]) -> tuple[float, float]:
    """Least-squares t0 and tau of t = t0 + tau x."""
    xs, ys = zip(*points)
    x_mean, y_mean = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise PufError("every run is the same distance off balance, so tau cannot be fitted")
    tau = sum((x - x_mean) * (y - y_mean) for x, y in points) / spread
    return y_mean - tau * x_mean, tau


def fit(tails: list[Instance], balances: list[float]) -> Resolution:
    """Each instance's storage nodes part by half a supply at t = t0 + tau ln(REFERENCE_UA / offset),
    fitted by least squares over its runs off balance. The resolution time is when all but
    UNRESOLVED_SHARE of instances have parted, from the Gaussian density of the balance currents at zero,
    on the slowest instance's line, plus the slowest time from the parting to both outputs' final levels.
    The slowest line counts, not a pooled one, because tau differs between instances near balance (0.5 to
    1.2 ns at ss, -55 C) and the tail is made by the slowest."""
    if len(balances) < 3:
        raise PufError(f"sigma needs three balance currents or more, not {len(balances)}")
    sigma, mean = statistics.stdev(balances), statistics.fmean(balances)
    if sigma <= 0:
        raise PufError("the balance currents do not vary, so mismatch does not act")
    density = math.exp(-mean ** 2 / (2 * sigma ** 2)) / (sigma * math.sqrt(2 * math.pi))
    margin = UNRESOLVED_SHARE / (2 * density)

    lines = []
    for instance in tails:
        if len(instance.tail) < 2:
            raise PufError(f"instance {instance.number} (seed {instance.seed}) has {len(instance.tail)} runs off balance, "
                           "and its line needs two or more")
        t0, tau = line([(math.log(REFERENCE_UA / offset), split) for offset, split, _ in instance.tail])
        if tau <= 0:
            raise PufError(f"instance {instance.number} (seed {instance.seed}): the fitted tau is {tau:.4f} ns, so the "
                           "time does not grow toward balance")
        lines.append((t0 + tau * math.log(REFERENCE_UA / margin), t0, tau))
    if not lines:
        raise PufError("the fit has no instance run off balance")
    parted, t0, tau = max(lines)
    settle = max(settling for instance in tails for _, _, settling in instance.tail)
    return Resolution(t0, tau, settle, sigma, mean, len(lines), parted + settle)


def read_resolution_ns(liberty: Path, cell: Cell) -> float:
    """efmir_resolution_ns of the cell in a Liberty file that efmir lib wrote."""
    try:
        cells = [body for name, body in groups(Path(liberty).read_text(), "cell") if name == cell.full_name]
    except OSError as error:
        raise PufError(f"cannot read {liberty}: {error.strerror or error}; `efmir lib` writes it") from None
    except ReferenceError as error:
        raise PufError(f"{liberty}: {error}") from None
    if len(cells) != 1:
        raise PufError(f"{liberty} has {len(cells)} cells named {cell.full_name}, not one")
    found = re.findall(r"^\s*efmir_resolution_ns\s*:\s*([^;\s]+)\s*;", cells[0], re.MULTILINE)
    if len(found) != 1:
        raise PufError(f"{liberty}: {cell.full_name} has {len(found)} efmir_resolution_ns attributes, not one")
    value = number(found[0], f"{liberty}, {cell.full_name}")
    if value <= 0:
        raise PufError(f"{liberty}: {cell.full_name} has efmir_resolution_ns {value}")
    return value


def measure(cell: Cell, netlist: Path, conditions: Conditions, width: int, seeds: list[int], folder: Path,
            title: str, kit: str = "sky130A", stop_ns: float | None = None, steps: int | None = None,
            decide_ns: float = DECIDE_NS, tails: int = 0) -> list[Instance]:
    """One session over the instances: responses read at stop_ns, balance currents, or both."""
    try:
        check_netlist(netlist, cell)
    except CharacteriseError as error:
        raise PufError(str(error)) from None
    text = deck(cell, netlist, conditions, width, seeds, title, stop_ns, steps, decide_ns, tails)
    output = run(text, folder, kit)
    return read_echoes(output, seeds, width, conditions.vdd, steps, stop_ns is not None, tails)


def nominal_offset(cell: Cell, netlist: Path, conditions: Conditions, folder: Path, kit: str = "sky130A") -> float:
    """The balance current of the cell with mismatch off, in uA."""
    if conditions.mismatch:
        raise PufError("the nominal offset needs conditions with mismatch off")
    instances = measure(cell, netlist, conditions, 1, [1], folder, "nominal offset", kit,
                        steps=NOMINAL_STEPS, decide_ns=NOMINAL_DECIDE_NS)
    return instances[0].balance_ua[0]


def resolution(cell: Cell, conditions: Conditions, netlist: Path, folder: Path, kit: str = "sky130A",
               instances: int = FIT_INSTANCES) -> tuple[Resolution, list[Instance]]:
    """Balance currents of single-bit instances from seed 1, then runs off balance of the ones nearest
    balance, one in eight and at most TAIL_INSTANCES. Those are the instances that make the tail, and an
    instance held at balance by a large injected current does not sit where a balanced one would."""
    seeds = instance_seeds(1, instances)
    balanced = measure(cell, netlist, conditions, 1, seeds, folder / "balance", "resolution fit", kit,
                       steps=INSTANCE_STEPS)
    count = max(1, min(TAIL_INSTANCES, instances // 8))
    nearest = sorted(balanced, key=lambda instance: (abs(instance.balance_ua[0]), instance.seed))[:count]
    tails = measure(cell, netlist, conditions, 1, [instance.seed for instance in nearest], folder / "tail",
                    "resolution tail", kit, steps=INSTANCE_STEPS, tails=count)
    return fit(tails, [instance.balance_ua[0] for instance in balanced]), tails
