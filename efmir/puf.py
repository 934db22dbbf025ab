"""Mismatch decks of the latch-type cells: responses, balance currents and the resolution time."""

import json
import math
import re
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

from efmir.cells import Cell
from efmir.characterise import (NGSPICE_ERROR, SLEW_HIGH, SLEW_LOW, SLEWS_NS, TIME_STEP_PS, CharacteriseError,
                                check_netlist, session)
from efmir import characterise
from efmir.reference import ReferenceError, groups

# Release: every input leaves its reset level at RELEASE_NS on a 0.05 ns edge
RELEASE_NS = 0.5
RAMP_NS = SLEWS_NS[1] / (SLEW_HIGH - SLEW_LOW)

# Decks that only balance release at 0.1 ns. The cell sits at its operating
# point until the release, so the earlier edge only drops quiet steps from
# every run.
BALANCE_RELEASE_NS = 0.1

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

# Early estimate
#
# Two pairs of short runs, the second around the first one's estimate, give
# the balance by a secant on the latest read at which both runs are still
# graded. A read that early is not the balance at DECIDE_NS. On 8 latch_x1
# instances read at 0.3 ns it missed by up to 0.06 uA at tt but by 0.77 uA at
# 2.85 uA at ss, -55 C, where the common mode still falls, and sigma read
# there came out 24% high. The estimate therefore only seeds a search of the
# bisection's own grid at DECIDE_NS: the grid point nearest the estimate, then
# steps away from it that double until the sign turns, then halving. The
# search ends in the bin that the full bisection ends in, after two runs at
# DECIDE_NS wherever the estimate is within a step.
#
# Each pair is (half its width in uA, its last read in ns). The first one runs
# at no current and at twice its half width toward the balance.
ESTIMATE_PAIRS = ((2.0, 0.15), (0.4, 0.3))
EARLY_READS_NS = (0.1, 0.15, 0.2, 0.25, 0.3)
GRADED_SHARE = 0.4
SEARCH_ROUNDS = 3

# Resolution fit. Instances far from balance resolve early, while the common
# mode still falls, and their times follow a tau four times shorter than the
# one at the metastable point (ss, -55 C: 0.23 against 0.5 to 1.1 ns). The
# fit therefore uses the TAIL_INSTANCES nearest balance, balanced again to
# about 0.3 pA in a window FINE_WIDEN coarse steps either side, then run
# TAIL_UA off balance. Every instance gets FIT_STEPS, and only those that may
# be among the nearest are taken on to INSTANCE_STEPS.
FIT_INSTANCES = 64

# The fit's seed block, which no sign-off sample or default study uses
FIT_SAMPLE = 1001
FIT_STEPS = 8
TAIL_INSTANCES = 8
FINE_WIDEN = 2
FINE_STEPS = 18
FINE_DECIDE_NS = 12.0
TAIL_UA = (1e-3, 1e-4, 1e-5)
TAIL_WINDOW_NS = 30.0
UNRESOLVED_SHARE = 1e-6
REFERENCE_UA = 1.0

# Fine bisection. Its runs read at FINE_SPEEDUP times the parting of the
# first run, when that is sooner than FINE_DECIDE_NS, because away from ss,
# -55 C the balance stops moving long before 12 ns. Both edges of the last
# bin are run again to twice that read, and a sign that disagrees there
# walks the fine grid from that bin at FINE_DECIDE_NS. At ss, -55 C the
# balance of one instance in eight still moves a few fine steps after its
# read.
FINE_FIRST_NS = 5.0
FINE_SPEEDUP = 3.5

# Runs off balance keep the 10 ps step to their end and end once settled:
# the first TAIL_GUARD_NS after the latest parting that the fine runs saw,
# the others 1.3 times the first one's settling after it. A run whose outputs
# have not settled by its end is repeated 1.5 times longer, TAIL_TRIES times
# at most.
TAIL_GUARD_NS = 6.0
TAIL_TRIES = 5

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
    instances of a fit nearest balance the fine balance and the runs just off it. runs counts the
    search's runs at the balance read."""

    number: int
    seed: int
    bits: tuple[int, ...] = ()
    balance_ua: tuple[float, ...] = ()
    fine_ua: float | None = None
    tail: tuple[tuple[float, float, float], ...] = ()
    runs: int = 0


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


def load_node(cell: Cell, load: str | None, bit: int) -> str | None:
    """The node of the output that carries the largest Liberty load, or None for a cell with both open."""
    if load is None:
        return None
    if load not in cell.outputs:
        raise PufError(f"{cell.full_name} has no output {load} to load")
    return f"q{bit}" if load == cell.outputs[0] else f"qn{bit}"


def circuit(cell: Cell, netlist: Path, width: int, balance: bool, release_ns: float = RELEASE_NS,
            load: str | None = "Q") -> list[str]:
    """One word of width bits. By default Q carries the largest Liberty load and QN is open, the worst
    legal split; load names the other output or None for none."""
    start, end = release_ns, release_ns + RAMP_NS
    lines = [
        f'.include "{Path(netlist).resolve()}"',
        "vpwr vpwr 0 {vdd}",
        f"vrise rise 0 pwl(0 0 {start:g}n 0 {end:g}n {{vdd}})",
        f"vfall fall 0 pwl(0 {{vdd}} {start:g}n {{vdd}} {end:g}n 0)",
    ]
    for bit in range(width):
        lines.append(f"x{bit} {' '.join(port_nodes(cell, bit))} {cell.full_name}")
        loaded = load_node(cell, load, bit)
        if loaded:
            lines.append(f"cload{bit} {loaded} 0 {cell.loads[-1]:g}p")
        if balance:
            lines.append(f"ibal{bit} x{bit}.{cell.storage_nodes[0]} x{bit}.{cell.storage_nodes[1]} 0")
    return lines


def transient(stop: str) -> str:
    """A run with the time step bounded by TIME_STEP_PS throughout. stop is a time or a $& vector."""
    return f"tran {TIME_STEP_PS}p {stop} 0 {TIME_STEP_PS}p"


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


def bisection_lines(cell: Cell, width: int, steps: int, decide_ns: float, release_ns: float = RELEASE_NS) -> list[str]:
    """Bisection of every bit's balance current at once, from the bounds lo and hi. The bounds live in
    the const plot, which every transient can see, and alter takes them at full precision."""
    decide = release_ns + decide_ns
    left, right = cell.storage_nodes
    lines = [f"repeat {steps}", "setplot const"]
    for bit in range(width):
        lines += [f"let mid{bit} = (lo{bit} + hi{bit}) / 2", f"alter ibal{bit} dc = mid{bit}"]
    lines.append(transient(f"{decide + TIME_STEP_PS / 1000:g}n"))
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


def balance_lines(cell: Cell, width: int, steps: int, decide_ns: float, release_ns: float) -> list[str]:
    lines = ["setplot const"]
    for bit in range(width):
        lines += [f"let lo{bit} = {-BRACKET_UA * 1e-6:g}", f"let hi{bit} = {BRACKET_UA * 1e-6:g}"]
    return lines + bisection_lines(cell, width, steps, decide_ns, release_ns)


def bounded_lines(cell: Cell, low_ua: float, high_ua: float, steps: int, release_ns: float) -> list[str]:
    """Bisection of bit 0 on from a bin that an earlier deck found, on the same grid and read."""
    return ["setplot const", f"let lo0 = {low_ua * 1e-6!r}", f"let hi0 = {high_ua * 1e-6!r}",
            *bisection_lines(cell, 1, steps, DECIDE_NS, release_ns)]


def early_pair(cell: Cell, width: int, vdd: float, first: bool, half_ua: float, read_ns: float,
               release_ns: float) -> list[str]:
    """Two runs per bit, read at every early time up to read_ns, and the secant of each bit's pair on
    the latest read at which both runs are graded. The first pair starts from no current and steps
    toward the balance."""
    left, right = cell.storage_nodes
    reads = [time for time in EARLY_READS_NS if time <= read_ns + 1e-9]
    stop = f"{release_ns + read_ns + TIME_STEP_PS / 1000:g}n"
    graded = GRADED_SHARE * vdd
    edge = (BRACKET_UA - 0.1) * 1e-6
    lines = ["setplot const"]
    for bit in range(width):
        if first:
            lines.append(f"let ia{bit} = 0")
        else:
            lines += [f"let ia{bit} = e{bit} - {half_ua * 1e-6:g}", f"let ib{bit} = e{bit} + {half_ua * 1e-6:g}"]
    for side in ("a", "b"):
        if first and side == "b":
            # more current lowers left minus right, so a positive difference asks for more
            lines.append("setplot const")
            lines += [f"let ib{bit} = {2 * half_ua * 1e-6:g} * ((ra{bit}[0] gt 0) * 2 - 1)" for bit in range(width)]
        lines += [f"alter ibal{bit} dc = i{side}{bit}" for bit in range(width)]
        lines.append(transient(stop))
        for bit in range(width):
            lines.append(f"let split{bit} = v(x{bit}.{left}) - v(x{bit}.{right})")
            lines += [f"meas tran early{bit}x{index} find split{bit} at={release_ns + time:g}n" for index, time in enumerate(reads)]
        lines += ["set sim = $curplot", "setplot const"]
        lines += [f"compose r{side}{bit} values " + " ".join(f"{{$sim}}.early{bit}x{index}" for index in range(len(reads)))
                  for bit in range(width)]
        lines.append("destroy all")

    # secant on the latest graded read
    lines.append(f"let order = vector({len(reads)})")
    for bit in range(width):
        lines += [f"let graded = (abs(ra{bit}) lt {graded:g}) * (abs(rb{bit}) lt {graded:g}) * (ra{bit} ne rb{bit})",
                  "let latest = vecmax(graded * (order + 1)) - 1", "if latest lt 0", "let latest = 0", "end",
                  f"if ra{bit}[latest] ne rb{bit}[latest]",
                  f"let e{bit} = ia{bit} - ra{bit}[latest] * (ib{bit} - ia{bit}) / (rb{bit}[latest] - ra{bit}[latest])",
                  "else", f"let e{bit} = (ia{bit} + ib{bit}) / 2", "end",
                  f"if e{bit} gt {edge:g}", f"let e{bit} = {edge:g}", "end",
                  f"if e{bit} lt {-edge:g}", f"let e{bit} = {-edge:g}", "end"]
    return lines


def estimate_lines(cell: Cell, width: int, vdd: float, release_ns: float) -> list[str]:
    lines = []
    for index, (half, read) in enumerate(ESTIMATE_PAIRS):
        lines += early_pair(cell, width, vdd, index == 0, half, read, release_ns)
    return lines


def search_lines(cell: Cell, width: int, steps: int, decide_ns: float, release_ns: float) -> list[str]:
    """Each bit's bin on the grid of a steps-deep bisection, read at decide_ns, from the grid point
    nearest the estimate."""
    step = step_ua(steps)
    top = 2 ** steps
    lines = ["setplot const"]
    for bit in range(width):
        lines += [f"let j{bit} = floor((e{bit} * 1e6 + {BRACKET_UA:g}) / {step!r} + 0.5)",
                  f"if j{bit} lt 1", f"let j{bit} = 1", "end", f"if j{bit} gt {top - 1}", f"let j{bit} = {top - 1}", "end"]
    return lines + grid_lines(cell, width, -BRACKET_UA, step, top, release_ns + decide_ns, SEARCH_ROUNDS * steps)


def grid_lines(cell: Cell, width: int, origin_ua: float, step: float, top: int, read_ns: float,
               limit: int) -> list[str]:
    """The walk of every bit from its grid index j to its bin, read at read_ns: points away from j at
    doubling distance until the sign turns, then halving. Every run serves all bits; a bit that is
    done keeps its bin. Index 0 is origin_ua and top is the far end of the grid. A side that stays at
    -1 or top + 1 was never seen, and limit bounds the runs."""
    left, right = cell.storage_nodes
    lines = ["setplot const"]
    for bit in range(width):
        lines += [f"let below{bit} = -1", f"let above{bit} = {top + 1}", f"let leap{bit} = 1", f"let done{bit} = 0"]
    lines += ["let runs = 0", "let busy = 1", "while busy"]
    lines += [f"alter ibal{bit} dc = (j{bit} * {step!r} + {origin_ua!r}) * 1e-6" for bit in range(width)]
    lines.append(transient(f"{read_ns + TIME_STEP_PS / 1000:g}n"))
    for bit in range(width):
        lines += [f"meas tran vl{bit} find v(x{bit}.{left}) at={read_ns:g}n",
                  f"meas tran vr{bit} find v(x{bit}.{right}) at={read_ns:g}n",
                  f"let low{bit} = vl{bit} lt vr{bit}", f'set low{bit} = "$&low{bit}"']
    lines += ["setplot const", "destroy all", "let runs = runs + 1"]
    for bit in range(width):
        lines += [f"if done{bit} eq 0",
                  f"if $low{bit}", f"let above{bit} = j{bit}", "else", f"let below{bit} = j{bit}", "end",
                  f"if (below{bit} ge 0) * (above{bit} le {top})",
                  f"if above{bit} - below{bit} le 1", f"let done{bit} = 1", "else",
                  f"let j{bit} = floor((below{bit} + above{bit}) / 2)", "end",
                  "else",
                  f"if above{bit} le {top}", f"let j{bit} = above{bit} - leap{bit}", "else", f"let j{bit} = below{bit} + leap{bit}", "end",
                  f"let leap{bit} = leap{bit} * 2",
                  # a side already seen at the grid's end puts the balance outside
                  f"if j{bit} lt 0", f"let j{bit} = 0", f"let done{bit} = above{bit} eq 0", "end",
                  f"if j{bit} gt {top}", f"let j{bit} = {top}", f"let done{bit} = below{bit} eq {top}", "end",
                  "end", "end"]
    lines.append("let busy = 0")
    lines += [f"let busy = busy + (done{bit} eq 0)" for bit in range(width)]
    lines += [f"if runs ge {limit}", "let busy = 0", "end", "end"]
    for bit in range(width):
        lines += [f"let lo{bit} = (below{bit} * {step!r} + {origin_ua!r}) * 1e-6",
                  f"let hi{bit} = (above{bit} * {step!r} + {origin_ua!r}) * 1e-6"]
    return lines


def fine_lines(cell: Cell, low_ua: float, high_ua: float, vdd: float, release_ns: float) -> list[str]:
    """The bisection of bit 0 over the fine window, FINE_STEPS deep. Its first run stops FINE_FIRST_NS
    after the release if it has parted by then, and the later reads move to FINE_SPEEDUP times that
    parting. Both edges of the last bin are then checked at twice that read, and a failed check walks
    the fine grid from that bin at FINE_DECIDE_NS. latest keeps the latest parting of any run, in
    seconds."""
    left, right = cell.storage_nodes
    release = release_ns * 1e-9
    full = (release_ns + FINE_DECIDE_NS) * 1e-9
    step = TIME_STEP_PS * 1e-12
    fine = (high_ua - low_ua) / 2 ** FINE_STEPS

    def fine_run(current: str, read: str) -> list[str]:
        return [f"alter ibal0 dc = {current}", f"let stop = {read} + {step:g}", transient("$&stop"),
                f"meas tran vl0 find v(x0.{left}) at=$&{read}", f"meas tran vr0 find v(x0.{right}) at=$&{read}",
                "let low0 = vl0 lt vr0",
                f"let apart = abs(v(x0.{left}) - v(x0.{right})) ge {vdd / 2:g}",
                "let parting = vecmin(time + (apart eq 0))",
                "set sim = $curplot", "setplot const",
                "let over = {$sim}.low0", "let parting = {$sim}.parting", "destroy all",
                "if (parting lt 1) * (parting gt latest)", "let latest = parting", "end"]

    def bisect(count: int) -> list[str]:
        return [f"repeat {count}", "setplot const", "let mid0 = (lo0 + hi0) / 2", *fine_run("mid0", "readat"),
                "if over", "let hi0 = mid0", "else", "let lo0 = mid0", "end", "end"]

    # Nodes that have parted keep their sign, so the first run may stop early
    lines = ["setplot const", f"let lo0 = {low_ua * 1e-6!r}", f"let hi0 = {high_ua * 1e-6!r}",
             f"let full = {full:g}", f"let first = {release + FINE_FIRST_NS * 1e-9:g}", "let readat = full",
             "let latest = 0", "let mid0 = (lo0 + hi0) / 2", *fine_run("mid0", "first"),
             "if parting lt 1",
             f"let readat = {release:g} + {FINE_SPEEDUP:g} * (parting - {release:g})",
             "if readat gt full", "let readat = full", "end",
             "else", *fine_run("mid0", "full"), "end",
             "if over", "let hi0 = mid0", "else", "let lo0 = mid0", "end",
             *bisect(FINE_STEPS - 1),

             # check the last bin later
             "let checked = 1",
             "if readat lt full",
             f"let checkat = {release:g} + 2 * (readat - {release:g})", "if checkat gt full", "let checkat = full", "end",
             "let lower = lo0", "let upper = hi0",
             *fine_run("lower", "checkat"), "let checked = over eq 0",
             *fine_run("upper", "checkat"), "let checked = checked * over",
             "if checked eq 0", f"let j0 = floor((lo0 * 1e6 - {low_ua!r}) / {fine!r} + 0.5)",
             *grid_lines(cell, 1, low_ua, fine, 2 ** FINE_STEPS, release_ns + FINE_DECIDE_NS, SEARCH_ROUNDS * FINE_STEPS),
             "end",
             "end"]
    return lines


def tail_lines(cell: Cell, number: int, vdd: float, release_ns: float) -> list[str]:
    """Runs of bit 0 TAIL_UA off its fine balance: when the storage nodes are half a supply apart, and
    when both outputs last reach their final levels (Q above 90% of vdd, QN below 10%). A run ends a
    guard after the latest parting of the fine runs, and is repeated longer until both outputs hold
    their final levels at its end."""
    left, right = cell.storage_nodes
    cap = (release_ns + TAIL_WINDOW_NS) * 1e-9
    lines = ["setplot const", f"let guard = {TAIL_GUARD_NS * 1e-9:g}", "let partedat = latest",
             f"if partedat lt {release_ns * 1e-9:g}", f"let partedat = {(release_ns + FINE_DECIDE_NS) * 1e-9:g}", "end"]
    for index, offset in enumerate(TAIL_UA):
        lines += ["setplot const", f"let amps = (lo0 + hi0) / 2 + {tail_sign(cell) * offset * 1e-6:g}",
                  "alter ibal0 dc = amps", "let stop = partedat + guard", f"if stop gt {cap:g}", f"let stop = {cap:g}", "end",
                  "let tries = 0", "let going = 1",
                  "while going",
                  transient("$&stop"),
                  f"let unread = (v(q0) lt {(1 - RAIL_SHARE) * vdd:g}) + (v(qn0) gt {RAIL_SHARE * vdd:g})",
                  "let held = unread[length(unread) - 1] eq 0",
                  "set sim = $curplot", "setplot const", "let holds = {$sim}.held", "let tries = tries + 1",
                  f"let going = (holds eq 0) * (tries lt {TAIL_TRIES})",
                  "if going", "destroy all", "let stop = stop * 1.5", f"if stop gt {cap:g}", f"let stop = {cap:g}", "end", "end",
                  "end",
                  "setplot $sim",
                  f"let split = abs(v(x0.{left}) - v(x0.{right}))",
                  'set ts = "unsettled"', 'set tv = "unsettled"',
                  "if holds",
                  f"meas tran ts when split={vdd / 2:g} rise=1", 'set ts = "$&ts"',
                  "meas tran tv when unread=0.5 fall=last", 'set tv = "$&tv"',
                  "let settle = tv - ts",
                  "setplot const",
                  "if {$sim}.ts gt partedat", "let partedat = {$sim}.ts", "end",
                  f"let guard = 1.3 * {{$sim}}.settle + {0.5e-9:g}",
                  "end",
                  "setplot const", f'echo "tail {number} {index} $ts $tv"', "destroy all"]
    return lines


def tail_sign(cell: Cell) -> int:
    """The side of balance on which the loaded output Q rises, so that its settling is the slower one."""
    return 1 if cell.q_from == cell.storage_nodes[0] else -1


def control(cell: Cell, conditions: Conditions, width: int, seeds: list[int], stop_ns: float | None = None,
            steps: int | None = None, decide_ns: float = DECIDE_NS, search: bool = True,
            release_ns: float = RELEASE_NS) -> list[str]:
    """A loop over instances, each seeded and reset, then given a response run, a balance, or both. A
    balance is the estimate and grid search unless search is off, which bisects from the bracket."""
    lines = [".control", "set num_threads=1", "set numdgt=15"]
    for number, seed in enumerate(seeds):
        lines += [f"* instance {number}", f"setseed {seed}", "reset"]
        if stop_ns is not None:
            response, fields = response_lines(width, stop_ns)
            lines += response + [f'echo "response {number} {" ".join(fields)}"', "destroy all"]
        if steps is not None and search:
            lines += estimate_lines(cell, width, conditions.vdd, release_ns)
            lines += search_lines(cell, width, steps, decide_ns, release_ns)
            lines += ["setplot const", f'echo "balance {number} $&runs"', *printed_bounds(width)[1:]]
        elif steps is not None:
            lines += balance_lines(cell, width, steps, decide_ns, release_ns)
            lines += [f'echo "balance {number}"', *printed_bounds(width)]
    return lines + ["quit", ".endc", ".end", ""]


def deck(cell: Cell, netlist: Path, conditions: Conditions, width: int, seeds: list[int], title: str,
         stop_ns: float | None = None, steps: int | None = None, decide_ns: float = DECIDE_NS,
         search: bool = True, release_ns: float | None = None, load: str | None = "Q") -> str:
    # The response keeps its release, so a deck that reads one balances at the same release
    release = release_ns if release_ns is not None else BALANCE_RELEASE_NS if stop_ns is None else RELEASE_NS
    lines = [f"* {cell.full_name} {title} at {conditions.name}, {len(seeds)} instances of {width} bits",
             *conditions.header(),
             *circuit(cell, netlist, width, steps is not None, release, load)]
    return "\n".join(lines + control(cell, conditions, width, seeds, stop_ns, steps, decide_ns, search, release))


def refine_deck(cell: Cell, netlist: Path, conditions: Conditions, bins: list[tuple[int, float, float]],
                steps: int, title: str) -> str:
    """Bisection of single-bit instances on from the bins (seed, low, high) of a shallower one."""
    lines = [f"* {cell.full_name} {title} at {conditions.name}, {len(bins)} instances",
             *conditions.header(), *circuit(cell, netlist, 1, True, BALANCE_RELEASE_NS),
             ".control", "set num_threads=1", "set numdgt=15"]
    for number, (seed, low, high) in enumerate(bins):
        lines += [f"* instance {number}", f"setseed {seed}", "reset",
                  *bounded_lines(cell, low, high, steps, BALANCE_RELEASE_NS),
                  f'echo "balance {number}"', *printed_bounds(1)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def tail_deck(cell: Cell, netlist: Path, conditions: Conditions, windows: list[tuple[int, float, float]],
              title: str) -> str:
    """For each single-bit instance (seed, window low, window high): the fine balance, then the runs off it."""
    lines = [f"* {cell.full_name} {title} at {conditions.name}, {len(windows)} instances",
             *conditions.header(), *circuit(cell, netlist, 1, True, BALANCE_RELEASE_NS),
             ".control", "set num_threads=1", "set numdgt=15"]
    for number, (seed, low, high) in enumerate(windows):
        lines += [f"* instance {number}", f"setseed {seed}", "reset",
                  *fine_lines(cell, low, high, conditions.vdd, BALANCE_RELEASE_NS),
                  "setplot const", f'echo "fine {number} $&checked"', *printed_bounds(1)[1:],
                  *tail_lines(cell, number, conditions.vdd, BALANCE_RELEASE_NS)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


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
    fine marker are that bisection's fields, beside the marker's own under "marker"."""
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
            found[key] = fields if kind in ("response", "tail") else {"marker": fields}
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


def marker_count(fields: dict, where: str) -> int:
    """The run count that a search prints on its balance marker; a bisection prints none."""
    values = fields.get("marker", [])
    if not values:
        return 0
    count = number(values[0], where)
    if count < 1 or count != int(count):
        raise PufError(f"{where}: the search printed {values[0]} runs")
    return int(count)


def read_echoes(text: str, seeds: list[int], width: int, vdd: float, steps: int | None = None,
                responses: bool = True) -> list[Instance]:
    """Every instance's printed results, in order; a missing, doubled or garbled one raises."""
    found = read_output(text)
    instances = []
    for index, seed in enumerate(seeds):
        where = f"instance {index} (seed {seed})"
        bits, balance, runs = [], [], 0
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
            runs = marker_count(fields, where)
            for bit in range(width):
                low, high = bounds_ua(fields, bit, step_ua(steps), where)
                balance.append(balance_ua(low, high, steps, f"{where}, bit {bit}"))
        instances.append(Instance(index, seed, tuple(bits), tuple(balance), runs=runs))
    return instances


def fine_window(balance: float, steps: int) -> tuple[float, float]:
    """The window of the fine bisection around a balance of a steps-deep one, FINE_WIDEN steps past its bin."""
    coarse = step_ua(steps)
    return balance - (FINE_WIDEN + 0.5) * coarse, balance + (FINE_WIDEN + 0.5) * coarse


def read_tails(text: str, nearest: list[Instance], steps: int, release_ns: float) -> list[Instance]:
    """The fine balance and the runs off it of each instance nearest balance, in the order of the deck.
    Times are taken from the middle of the release edge."""
    found = read_output(text)
    tails = []
    for index, instance in enumerate(nearest):
        where = f"instance {instance.number} (seed {instance.seed})"
        fields = found.get(("fine", index))
        if fields is None:
            raise PufError(f"{where}: no fine balance was printed")
        window = fine_window(instance.balance_ua[0], steps)
        step = (window[1] - window[0]) / 2 ** FINE_STEPS
        low, high = bounds_ua(fields, 0, step, where)
        if low < window[0] + step / 2 or high > window[1] - step / 2:
            raise PufError(f"{where}: the fine balance lies on the edge of its window {window[0]:g} to {window[1]:g} uA")
        tail = []
        for position, offset in enumerate(TAIL_UA):
            fields = found.get(("tail", index, str(position)))
            if fields is None or len(fields) != 2:
                raise PufError(f"{where}: no complete run {offset:g} uA off balance")
            if "unsettled" in fields:
                raise PufError(f"{where}: the run {offset:g} uA off balance had not settled {TAIL_WINDOW_NS:g} ns "
                               "after the release")
            parted, valid = (number(value, where) * 1e9 for value in fields)
            tail.append((offset, parted - (release_ns + RAMP_NS / 2), valid - parted))
        tails.append(Instance(instance.number, instance.seed, balance_ua=instance.balance_ua,
                              fine_ua=(low + high) / 2, tail=tuple(tail)))
    return tails


def possibly_nearest(instances: list[Instance], count: int, steps: int) -> list[Instance]:
    """Instances whose bin of a steps-deep bisection may hold one of the count balances nearest zero.
    No bin straddles zero, so every balance in a bin with a larger magnitude lies at least half a step
    beyond every balance of the count nearest bins."""
    if count < 1 or count > len(instances):
        raise PufError(f"cannot pick the {count} nearest of {len(instances)} instances")
    magnitudes = sorted(abs(instance.balance_ua[0]) for instance in instances)
    limit = magnitudes[count - 1] + step_ua(steps) / 4
    return [instance for instance in instances if abs(instance.balance_ua[0]) <= limit]


def nearest(instances: list[Instance], count: int) -> list[Instance]:
    """The count instances nearest balance, the lower seed first on a tie."""
    if count < 1 or count > len(instances):
        raise PufError(f"cannot pick the {count} nearest of {len(instances)} instances")
    return sorted(instances, key=lambda instance: (abs(instance.balance_ua[0]), instance.seed))[:count]


def step_ua(steps: int) -> float:
    return 2 * BRACKET_UA / 2 ** steps


def below_one_step(balance_ua: float, steps: int) -> bool:
    """Whether a bisection's balance lies in a bin that touches zero, so that only its bound is known."""
    if steps < 1 or not math.isfinite(balance_ua):
        raise PufError(f"a balance of {balance_ua} uA from {steps} steps cannot be judged")
    return abs(balance_ua) < step_ua(steps)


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


def checked(netlist: Path, cell: Cell) -> None:
    try:
        check_netlist(netlist, cell)
    except CharacteriseError as error:
        raise PufError(str(error)) from None


def measure(cell: Cell, netlist: Path, conditions: Conditions, width: int, seeds: list[int], folder: Path,
            title: str, kit: str = "sky130A", stop_ns: float | None = None, steps: int | None = None,
            decide_ns: float = DECIDE_NS, search: bool = True, release_ns: float | None = None,
            load: str | None = "Q") -> list[Instance]:
    """One session over the instances: responses read at stop_ns, balance currents, or both. search off
    bisects the whole bracket, the reference that the search is held to."""
    checked(netlist, cell)
    text = deck(cell, netlist, conditions, width, seeds, title, stop_ns, steps, decide_ns, search, release_ns, load)
    output = run(text, folder, kit)
    return read_echoes(output, seeds, width, conditions.vdd, steps, stop_ns is not None)


def nominal_offset(cell: Cell, netlist: Path, conditions: Conditions, folder: Path, kit: str = "sky130A",
                   load: str | None = "Q") -> float:
    """The balance current of the cell with mismatch off, in uA. It keeps the release of the earlier full
    bisection, so that every grid point that both read gets the same sign. With load None both outputs
    are open, which leaves the layout's own offset."""
    if conditions.mismatch:
        raise PufError("the nominal offset needs conditions with mismatch off")
    instances = measure(cell, netlist, conditions, 1, [1], folder, "nominal offset", kit,
                        steps=NOMINAL_STEPS, decide_ns=NOMINAL_DECIDE_NS, release_ns=RELEASE_NS, load=load)
    return instances[0].balance_ua[0]


def resolution(cell: Cell, conditions: Conditions, netlist: Path, folder: Path, kit: str = "sky130A",
               instances: int = FIT_INSTANCES) -> tuple[Resolution, list[Instance]]:
    """Balance currents of single-bit instances of the fit's own seed block, then runs off balance of the ones nearest
    balance, one in eight and at most TAIL_INSTANCES. Those are the instances that make the tail, and an
    instance held at balance by a large injected current does not sit where a balanced one would."""
    checked(netlist, cell)
    seeds = instance_seeds(FIT_SAMPLE, instances)
    count = max(1, min(TAIL_INSTANCES, instances // 8))
    coarse = measure(cell, netlist, conditions, 1, seeds, folder / "balance", "resolution fit", kit, steps=FIT_STEPS)

    # Deeper bins for the instances that may be among the nearest
    candidates = possibly_nearest(coarse, count, FIT_STEPS)
    bins = [(instance.seed, instance.balance_ua[0] - step_ua(FIT_STEPS) / 2, instance.balance_ua[0] + step_ua(FIT_STEPS) / 2)
            for instance in candidates]
    text = refine_deck(cell, netlist, conditions, bins, INSTANCE_STEPS - FIT_STEPS, "resolution fit, nearest bins")
    deeper = read_echoes(run(text, folder / "nearest", kit), [seed for seed, _, _ in bins], 1, conditions.vdd,
                         INSTANCE_STEPS, responses=False)
    refined = {instance.seed: replace(instance, number=candidate.number)
               for instance, candidate in zip(deeper, candidates)}
    balances = [refined.get(instance.seed, instance).balance_ua[0] for instance in coarse]

    # Fine balance and runs off it
    chosen = nearest(list(refined.values()), count)
    windows = [(instance.seed, *fine_window(instance.balance_ua[0], INSTANCE_STEPS)) for instance in chosen]
    text = tail_deck(cell, netlist, conditions, windows, "resolution tail")
    tails = read_tails(run(text, folder / "tail", kit), chosen, INSTANCE_STEPS, BALANCE_RELEASE_NS)
    return fit(tails, balances), tails


def read_fit(path: Path, cell: Cell, corner: str) -> Resolution:
    """One cell's resolution fit at a corner from the resolution.json that efmir lib writes."""
    try:
        table = json.loads(Path(path).read_text())
    except OSError as error:
        raise PufError(f"cannot read {path}: {error.strerror or error}; `efmir lib` writes it") from None
    except json.JSONDecodeError as error:
        raise PufError(f"{path} is garbled: {error}") from None
    entry = table.get(cell.full_name, {}).get(corner) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise PufError(f"{path} holds no fit of {cell.full_name} at {corner}")
    try:
        values = {name: entry[name] for name in Resolution.__dataclass_fields__}
    except KeyError as error:
        raise PufError(f"{path}: the fit of {cell.full_name} at {corner} has no {error.args[0]}") from None
    if any(not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)
           for value in values.values()):
        raise PufError(f"{path}: the fit of {cell.full_name} at {corner} holds a value that is no number")
    return Resolution(**values)
