"""Arbiter chains under mismatch: responses under challenges, balancing launch skews and the nominal offset."""

import math
import random
import re
from dataclasses import dataclass
from pathlib import Path

from efmir.cells import ARBITER_X1, ARBSTAGE_X1, Cell
from efmir.characterise import TIME_STEP_PS
from efmir.puf import (RAIL_SHARE, RAMP_NS, REFERENCE_UA, Conditions, PufError, Resolution, bit_of, checked,
                       number, run)

# Launch: A and B leave 0 at LAUNCH_NS, each shifted by half the skew, on a
# 0.05 ns input slew
LAUNCH_NS = 0.2

# Balancing skew: the delay of the launch edge that reaches the arbiter's B
# input against the one that reaches A, bisected over +-BRACKET_PS around the
# arrival difference at the arbiter's inputs, SKEW_STEPS deep (0.19 ps). The
# arrival difference misses the balance by up to 17 ps at the slow corners
# (runs/puf-benches.md), so a balance in an end bin of the bracket is
# bisected again in a bracket centred on that end, EDGE_SHIFTS times at most,
# and a balance on the edge itself lies in the middle of the next one.
BRACKET_PS = 12.0
SKEW_STEPS = 7
EDGE_SHIFTS = 4

# Early end of a run. A race whose storage nodes are half a supply apart
# keeps its sign, and one whose nodes are 90% apart with both outputs at
# their final levels stays there while A and B are held high. A run first
# ends where the arbiter's fit has an instance FIRST_SIGMA of its sigma from
# balance parted (plus the output settling, for a response), and is run
# again to the full read only if it has not parted or settled by then.
FIRST_SIGMA = 0.005
PARTED_SHARE = 0.5
APART_SHARE = 0.9

# Response runs first end this much past the nominal chain's later arrival,
# over its delay from the launch, so that every chain has arrived
ARRIVAL_MARGIN = 1.3

# Challenges of efmir mc come from this seed, so that every study of a chain
# length uses the same ones
CHALLENGE_SEED = 7

MARKER = re.compile(r"^(response|skew)\s+(\d+)\s+(\d+)\s*(.*)$")
PRINTED = re.compile(r"^(lo|hi|center|runs)\s*=\s*(\S+)$")
SKEW_FIELDS = ("lo", "hi", "center", "runs")


@dataclass(frozen=True)
class Chain:
    """Stages of arbstage_x1 ahead of an arbiter_x1, and the challenges: one C level a stage each."""

    stages: int
    challenges: tuple[tuple[int, ...], ...]
    loaded: bool = True
    skew_steps: int | None = None

    @property
    def steps(self) -> int:
        """Bisection depth of a balancing skew, SKEW_STEPS unless the chain sets its own."""
        return self.skew_steps if self.skew_steps is not None else SKEW_STEPS

    def __post_init__(self):
        if self.stages < 1 or not self.challenges:
            raise PufError("a chain needs a stage and a challenge at least")
        if any(len(challenge) != self.stages or set(challenge) - {0, 1} for challenge in self.challenges):
            raise PufError(f"every challenge must give a 0 or 1 for each of the {self.stages} stages")


@dataclass(frozen=True)
class Windows:
    """Times after the later arrival at the arbiter's inputs: the first end of a run, the sign read of
    a bisection, and the response read. From the arbiter's resolution fit at the same condition."""

    part_first_ns: float
    part_ns: float
    settle_ns: float
    read_ns: float

    @property
    def first_ns(self) -> float:
        return min(self.part_first_ns + self.settle_ns, self.read_ns)


@dataclass(frozen=True)
class ChainInstance:
    """One chain: its bit under each challenge, the arrival difference (A minus B, ps) at zero skew,
    the balancing skews (ps) of the bisected challenges, and how many runs went to a full read."""

    number: int
    seed: int
    bits: tuple[int, ...]
    arrival_ps: tuple[float, ...]
    balance_ps: dict
    late_reads: int = 0
    runs: int = 0


def windows(fit: Resolution, read_ns: float | None = None) -> Windows:
    """Windows from the arbiter's fit. read_ns is the Liberty's rounded attribute where the bench has one."""
    read = fit.resolution_ns if read_ns is None else read_ns
    if fit.sigma_ua <= 0 or fit.tau_ns <= 0 or fit.settle_ns < 0 or read <= fit.settle_ns:
        raise PufError(f"the arbiter's fit (sigma {fit.sigma_ua} uA, tau {fit.tau_ns} ns, settling {fit.settle_ns} ns, "
                       f"read {read} ns) gives no windows")
    part = read - fit.settle_ns
    first = fit.t0_ns + fit.tau_ns * math.log(REFERENCE_UA / (FIRST_SIGMA * fit.sigma_ua))
    return Windows(min(max(first, TIME_STEP_PS / 1000), part), part, fit.settle_ns, read)


def draw_challenges(word: int, stages: int, seed: int = CHALLENGE_SEED) -> tuple[tuple[int, ...], ...]:
    """word challenges of stages bits from a fixed seed, every one different where there are enough."""
    if word < 1 or stages < 1:
        raise PufError("a chain study needs one challenge and one stage at least")
    if word > 2 ** stages:
        raise PufError(f"{stages} stages give {2 ** stages} challenges, fewer than {word}")
    draw = random.Random(seed)
    found = []
    while len(found) < word:
        challenge = tuple(draw.randrange(2) for _ in range(stages))
        if challenge not in found:
            found.append(challenge)
    return tuple(found)


def every_challenge(stages: int) -> tuple[tuple[int, ...], ...]:
    """All 2^stages challenges, the first stage's bit lowest."""
    return tuple(tuple(index >> stage & 1 for stage in range(stages)) for index in range(2 ** stages))


def ports(cell: Cell, nets: dict[str, str]) -> str:
    return " ".join(nets[port] if port in nets else "vpwr" if port in ("VPWR", "VPB") else "0" for port in cell.ports)


def launch(vdd: float, source: str, start: str) -> list[str]:
    """Alters one launch source's edge to start at the const vector start, in s."""
    return [f"let {start}end = {start} + {RAMP_NS * 1e-9!r}",
            f"alter @{source}[pwl] = [ 0 0 $&{start} 0 $&{start}end {vdd:g} ]"]


def circuit(chain: Chain, stage: Path, arbiter: Path) -> list[str]:
    """The chain from the launch sources to the arbiter. Q carries the arbiter's largest Liberty load and
    QN is open, the worst legal split, unless the chain is unloaded."""
    start, end = LAUNCH_NS, LAUNCH_NS + RAMP_NS
    lines = [f'.include "{Path(stage).resolve()}"', f'.include "{Path(arbiter).resolve()}"',
             "vpwr vpwr 0 {vdd}",
             f"va a0 0 pwl(0 0 {start:g}n 0 {end!r}n {{vdd}})",
             f"vb b0 0 pwl(0 0 {start:g}n 0 {end!r}n {{vdd}})"]
    for index in range(chain.stages):
        nets = {"A": f"a{index}", "B": f"b{index}", "C": f"c{index}", "YA": f"a{index + 1}", "YB": f"b{index + 1}"}
        lines += [f"vc{index} c{index} 0 0", f"xs{index} {ports(ARBSTAGE_X1, nets)} {ARBSTAGE_X1.full_name}"]
    nets = {"A": f"a{chain.stages}", "B": f"b{chain.stages}", "Q": "q", "QN": "qn"}
    lines.append(f"xarb {ports(ARBITER_X1, nets)} {ARBITER_X1.full_name}")
    if chain.loaded:
        lines.append(f"cload q 0 {ARBITER_X1.loads[-1]:g}p")
    return lines


def crossed(chain: Chain, index: int) -> bool:
    """Whether challenge index sends the A launch to the arbiter's B input."""
    return sum(chain.challenges[index]) % 2 == 1


def transient(stop: str) -> str:
    return f"tran {TIME_STEP_PS}p {stop} 0 {TIME_STEP_PS}p"


def later_lines(skew: str) -> list[str]:
    """later: the later arrival at the arbiter at a launch skew, from the zero-skew arrivals ta and tb."""
    return [f"let later = ta - {skew} / 2", f"if tb + {skew} / 2 gt later", f"let later = tb + {skew} / 2", "end"]


def keep(names: list[str]) -> list[str]:
    """Copy measures of the run just made into the const plot and drop the run."""
    return ["set sim = $curplot", "setplot const", *(f"let {name} = {{$sim}}.{name}" for name in names), "destroy all"]


def response_lines(chain: Chain, number: int, index: int, vdd: float, first_stop_ns: float,
                   window: Windows) -> list[str]:
    """Challenge index at no skew: the arrivals ta and tb, and both outputs' levels at the first end if
    they have settled there, else at the full read after the later arrival."""
    high, low, half = (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd, vdd / 2
    last = chain.stages
    lines = ["setplot const", *[f"alter vc{stage} dc = {vdd * bit:g}" for stage, bit in enumerate(chain.challenges[index])],
             f"let sa = {LAUNCH_NS * 1e-9!r}", f"let sb = {LAUNCH_NS * 1e-9!r}",
             *launch(vdd, "va", "sa"), *launch(vdd, "vb", "sb"),
             transient(f"{first_stop_ns!r}n"),
             f"meas tran ta when v(a{last})={half:g} rise=1", f"meas tran tb when v(b{last})={half:g} rise=1",
             "let last = length(time) - 1", "let split = v(xarb.left) - v(xarb.right)",
             "let lq = v(q)[last]", "let lqn = v(qn)[last]", "let tread = time[last]",
             f"let done = (abs(split[last]) ge {APART_SHARE * vdd:g}) * "
             f"((lq ge {high:g}) * (lqn le {low:g}) + (lq le {low:g}) * (lqn ge {high:g}))",
             *keep(["ta", "tb", "lq", "lqn", "tread", "done"]),
             "if done eq 0", *later_lines("0"), f"let tread = later + {window.read_ns * 1e-9!r}",
             f"let stop = tread + {TIME_STEP_PS * 1e-12:g}", transient("$&stop"),
             "meas tran lq find v(q) at=$&tread", "meas tran lqn find v(qn) at=$&tread",
             *keep(["lq", "lqn"]), "end",
             f'echo "response {number} {index} $&lq $&lqn $&tread $&ta $&tb $&done"']
    return lines


def bisection_lines(number: int, index: int, vdd: float, window: Windows, crossed: bool,
                    center: str | None = None, steps: int | None = None) -> list[str]:
    """The balancing skew of the challenge just run, from ta and tb of its run at no skew: a bisection
    over +-BRACKET_PS around center (default the arrival difference). The skew delays the launch edge
    that reaches the arbiter's B input, which is va's where the challenge crosses the paths an odd number
    of times. A wins where left falls below right."""
    parted = PARTED_SHARE * vdd
    early, late = ("vb", "va") if crossed else ("va", "vb")
    bracket = BRACKET_PS * 1e-12
    lines = ["setplot const", f"let center = {center if center is not None else 'ta - tb'}",
             f"let lo = center - {bracket:g}", f"let hi = center + {bracket:g}", "let runs = 0",
             f"repeat {steps or SKEW_STEPS}", "let mid = (lo + hi) / 2",
             f"let sa = {LAUNCH_NS * 1e-9!r} - mid / 2", f"let sb = {LAUNCH_NS * 1e-9!r} + mid / 2",
             *launch(vdd, early, "sa"), *launch(vdd, late, "sb"),
             *later_lines("mid"), f"let stop = later + {window.part_first_ns * 1e-9!r}", transient("$&stop"),
             "let split = v(xarb.left) - v(xarb.right)", "let fin = split[length(split) - 1]",
             *keep(["fin"]), "let runs = runs + 1",
             f"if abs(fin) lt {parted:g}",
             f"let readat = later + {window.part_ns * 1e-9!r}", f"let stop = readat + {TIME_STEP_PS * 1e-12:g}",
             transient("$&stop"),
             "meas tran vl find v(xarb.left) at=$&readat", "meas tran vr find v(xarb.right) at=$&readat",
             "let fin = vl - vr", *keep(["fin"]), "let runs = runs + 1", "end",
             "if fin lt 0", "let hi = mid", "else", "let lo = mid", "end",
             "end",
             f'echo "skew {number} {index}"', "print lo hi center runs"]
    return lines


def header(chain: Chain, conditions: Conditions, netlists: tuple[Path, Path], title: str) -> list[str]:
    return [f"* {ARBITER_X1.full_name} chain of {chain.stages} {ARBSTAGE_X1.full_name}, {title} at {conditions.name}",
            *conditions.header(), *circuit(chain, *netlists), ".control", "set num_threads=1", "set numdgt=15"]


def deck(chain: Chain, conditions: Conditions, netlists: tuple[Path, Path], seeds: list[int] | None,
         window: Windows, arrival_ns: tuple[float, ...], balanced: tuple[int, ...], title: str) -> str:
    """Every challenge's response of each seeded chain, then the balancing skew of the challenges in
    balanced. seeds None is one chain with mismatch as the header sets it (the nominal chain).
    arrival_ns is the nominal chain's later arrival of each challenge, from which each response's first
    run takes its end."""
    if len(arrival_ns) != len(chain.challenges):
        raise PufError(f"{len(arrival_ns)} arrival times for {len(chain.challenges)} challenges")
    lines = header(chain, conditions, netlists, title)
    for number, seed in enumerate(seeds if seeds is not None else [None]):
        lines.append(f"* chain {number}")
        if seed is not None:
            lines += [f"setseed {seed}", "reset"]
        for index in range(len(chain.challenges)):
            stop = LAUNCH_NS + ARRIVAL_MARGIN * (arrival_ns[index] - LAUNCH_NS) + window.first_ns
            lines += response_lines(chain, number, index, conditions.vdd, stop, window)
            if index in balanced:
                lines += bisection_lines(number, index, conditions.vdd, window, crossed(chain, index), steps=chain.steps)
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def scout_deck(chain: Chain, conditions: Conditions, netlists: tuple[Path, Path], stop_ns: float) -> str:
    """The nominal chain under every challenge, run to stop_ns: the later arrival of each."""
    last = chain.stages
    lines = header(chain, conditions, netlists, "arrivals")
    for index, challenge in enumerate(chain.challenges):
        lines += [*[f"alter vc{stage} dc = {conditions.vdd * bit:g}" for stage, bit in enumerate(challenge)],
                  transient(f"{stop_ns!r}n"),
                  f"meas tran ta when v(a{last})={conditions.vdd / 2:g} rise=1",
                  f"meas tran tb when v(b{last})={conditions.vdd / 2:g} rise=1",
                  *keep(["ta", "tb"]), f'echo "response 0 {index} 0 0 0 $&ta $&tb 1"']
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def redo_deck(chain: Chain, conditions: Conditions, netlists: tuple[Path, Path], window: Windows,
              tasks: list[tuple[int, int | None, int, float, float, float]], title: str) -> str:
    """Bisections in brackets of their own: (number, seed, challenge, center, ta, tb), times in s."""
    lines = header(chain, conditions, netlists, title)
    for number, seed, index, center, arrival_a, arrival_b in tasks:
        lines.append(f"* chain {number}, challenge {index}")
        if seed is not None:
            lines += [f"setseed {seed}", "reset"]
        lines += ["setplot const", *[f"alter vc{stage} dc = {conditions.vdd * bit:g}"
                                     for stage, bit in enumerate(chain.challenges[index])],
                  f"let ta = {arrival_a!r}", f"let tb = {arrival_b!r}",
                  *bisection_lines(number, index, conditions.vdd, window, crossed(chain, index), repr(center), chain.steps)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def read_output(text: str) -> dict:
    """{(kind, chain, challenge): fields} from the marked lines. A skew marker's fields are the lo, hi,
    center and runs that print after it, at full precision, in that order."""
    found, printed = {}, None
    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            key = (marker[1], int(marker[2]), int(marker[3]))
            if key in found:
                raise PufError(f"chain {marker[2]} printed two {marker[1]} lines for challenge {marker[3]}")
            found[key] = marker[4].split()
            printed = found[key] if marker[1] == "skew" else None
            continue
        value = PRINTED.match(line)
        if value and printed is not None:
            if len(printed) >= len(SKEW_FIELDS) or value[1] != SKEW_FIELDS[len(printed)]:
                raise PufError(f"a bisection printed {value[1]} out of order")
            printed.append(value[2])
    return found


def step_ps(steps: int | None = None) -> float:
    return 2 * BRACKET_PS / 2 ** (steps or SKEW_STEPS)


def read_skew(fields: list[str], where: str, steps: int | None = None) -> tuple[float, float, float, int]:
    """A bisection's last bin (ps), its center (ps) and its run count."""
    if len(fields) != 4:
        raise PufError(f"{where}: the bisection printed {len(fields)} fields, not 4")
    low, high, center = (number(value, where) * 1e12 for value in fields[:3])
    runs = number(fields[3], where)
    step = step_ps(steps)
    if not math.isclose(high - low, step, rel_tol=1e-6, abs_tol=1e-9):
        raise PufError(f"{where}: the bisection ended on [{low:g}, {high:g}] ps, not on one step of {step:g} ps")
    if runs < (steps or SKEW_STEPS) or runs != int(runs):
        raise PufError(f"{where}: the bisection printed {fields[3]} runs")
    return low, high, center, int(runs)


def on_edge(low: float, high: float, center: float, steps: int | None = None) -> int:
    """-1 or 1 where a bisection's last bin is an end bin of its bracket, else 0."""
    if low < center - BRACKET_PS + step_ps(steps) / 2:
        return -1
    if high > center + BRACKET_PS - step_ps(steps) / 2:
        return 1
    return 0


def read_chains(text: str, chain: Chain, seeds: list, vdd: float, balanced: tuple[int, ...]) -> tuple[list, list]:
    """Every chain's responses and bisections; a missing, doubled or garbled line raises, and so does an
    unresolved response of a seeded chain. Also the bisections that ended in an end bin: (number,
    challenge, low, high, center, ta, tb)."""
    found = read_output(text)
    chains, edges = [], []
    for position, seed in enumerate(seeds):
        where = f"chain {position}" + (f" (seed {seed})" if seed is not None else " (nominal)")
        bits, arrivals, balance, late, runs = [], [], {}, 0, 0
        for index in range(len(chain.challenges)):
            fields = found.get(("response", position, index))
            if fields is None or len(fields) != 6:
                raise PufError(f"{where}: no complete response under challenge {index}")
            q, qn, _, arrival_a, arrival_b, done = (number(value, where) for value in fields)
            # The nominal chain gives only its balancing skews. With mismatch off a challenge can
            # balance it to the last digit, and then no read time resolves it, so its bit may be None.
            try:
                bits.append(bit_of(q, qn, vdd, f"{where}, challenge {index}"))
            except PufError:
                if seed is not None:
                    raise
                bits.append(None)
            arrivals.append((arrival_a - arrival_b) * 1e12)
            late += done == 0
            if index in balanced:
                low, high, center, count = read_skew(found.get(("skew", position, index), []), f"{where}, challenge {index}",
                                                     chain.steps)
                runs += count
                balance[index] = (low + high) / 2
                if on_edge(low, high, center, chain.steps):
                    edges.append((position, index, low, high, center, arrival_a, arrival_b))
        chains.append(ChainInstance(position, seed or 0, tuple(bits), tuple(arrivals), balance, late, runs))
    return chains, edges


def read_arrivals(text: str, chain: Chain) -> tuple[float, ...]:
    """The later arrival (ns) of each challenge from a scout deck."""
    found = read_output(text)
    arrivals = []
    for index in range(len(chain.challenges)):
        fields = found.get(("response", 0, index))
        if fields is None or len(fields) != 6:
            raise PufError(f"the nominal chain printed no arrival under challenge {index}")
        arrivals.append(max(number(fields[3], "arrival"), number(fields[4], "arrival")) * 1e9)
    return tuple(arrivals)


def scout(chain: Chain, conditions: Conditions, netlists: tuple[Path, Path], window: Windows, folder: Path,
          kit: str) -> tuple[float, ...]:
    """The nominal chain's later arrival under each challenge, with mismatch off."""
    if conditions.mismatch:
        raise PufError("the arrivals of the nominal chain need conditions with mismatch off")
    stop = LAUNCH_NS + RAMP_NS + window.read_ns
    arrivals = read_arrivals(run(scout_deck(chain, conditions, netlists, stop), folder, kit), chain)
    if any(not LAUNCH_NS < arrival < stop for arrival in arrivals):
        raise PufError(f"the nominal chain's arrivals {arrivals} ns do not lie between the launch and {stop:g} ns")
    return arrivals


def check_netlists(root: Path, arbiter: Path | None = None) -> tuple[Path, Path]:
    """The extracted arbstage_x1 and arbiter_x1 netlists; arbiter is signoff's where a bench has it."""
    stage = Path(root) / "build" / "extracted" / f"{ARBSTAGE_X1.full_name}.spice"
    arbiter = Path(arbiter) if arbiter is not None else Path(root) / "build" / "extracted" / f"{ARBITER_X1.full_name}.spice"
    checked(stage, ARBSTAGE_X1)
    checked(arbiter, ARBITER_X1)
    return stage, arbiter


def measure(chain: Chain, conditions: Conditions, netlists: tuple[Path, Path], seeds: list[int] | None,
            window: Windows, arrival_ns: tuple[float, ...], balanced: tuple[int, ...], folder: Path,
            title: str, kit: str = "sky130A") -> list[ChainInstance]:
    """One session over the chains, then one for the bisections that ended in an end bin, each moved half
    a bracket that way, up to EDGE_SHIFTS times. A moved bisection that ends in the end bin it came from
    contradicts the first, so the race is not monotonic in the skew, and that raises."""
    text = deck(chain, conditions, netlists, seeds, window, arrival_ns, balanced, title)
    listed = seeds if seeds is not None else [None]
    chains, edges = read_chains(run(text, Path(folder), kit), chain, listed, conditions.vdd, balanced)
    for shift in range(EDGE_SHIFTS):
        if not edges:
            break
        tasks = []
        sides = []
        for position, index, low, high, center, arrival_a, arrival_b in edges:
            side = on_edge(low, high, center, chain.steps)
            sides.append(side)
            tasks.append((position, listed[position], index, (center + side * BRACKET_PS) * 1e-12, arrival_a, arrival_b))
        text = redo_deck(chain, conditions, netlists, window, tasks, f"{title}, bisections moved out")
        found = read_output(run(text, Path(folder) / f"moved{shift + 1}", kit))
        edges = []
        for (position, _, index, moved, arrival_a, arrival_b), side in zip(tasks, sides):
            where = f"chain {position}, challenge {index}, bracket around {moved * 1e12:g} ps"
            low, high, center, count = read_skew(found.get(("skew", position, index), []), where, chain.steps)
            if on_edge(low, high, center, chain.steps) == -side:
                raise PufError(f"{where}: the bisection ended at {low:g} ps, against the end bin of the bracket "
                               "before, so the race does not turn once with the skew")
            instance = chains[position]
            instance.balance_ps[index] = (low + high) / 2
            chains[position] = ChainInstance(instance.number, instance.seed, instance.bits, instance.arrival_ps,
                                           instance.balance_ps, instance.late_reads, instance.runs + count)
            if on_edge(low, high, center, chain.steps):
                edges.append((position, index, low, high, center, arrival_a, arrival_b))
    if edges:
        raise PufError(f"{len(edges)} balancing skews lie more than {(EDGE_SHIFTS + 1) * BRACKET_PS:g} ps from "
                       "their arrival difference")
    return chains


def largest_skew(balance_ps: dict) -> float:
    """The nominal offset: the balancing skew of largest magnitude over the challenges, with its sign."""
    if not balance_ps:
        raise PufError("the nominal chain has no balancing skew")
    return max(sorted(balance_ps.items()), key=lambda item: abs(item[1]))[1]


def predicted_bit(balance_ps: float) -> int:
    """The response at no skew that a balancing skew implies: A wins, and Q rises, where B must launch
    earlier than A to tie."""
    return int(balance_ps < 0)


def disagreements(chains: list[ChainInstance]) -> list[str]:
    """Bisected challenges whose response differs from the sign of the balancing skew, more than two
    steps from balance."""
    found = []
    for instance in chains:
        for index, balance in sorted(instance.balance_ps.items()):
            if instance.bits[index] != predicted_bit(balance) and abs(balance) > 2 * step_ps():
                found.append(f"chain {instance.number} challenge {index}: response {instance.bits[index]}, "
                             f"balance {balance:+.3f} ps")
    return found
