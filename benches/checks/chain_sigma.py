#!/usr/bin/env python3
"""Skew sigma of a two-stage arbiter chain at tt, held against lone stages and the arbiter's own offset as a time.

Every part is taken with ideal 0.05 ns input edges and the parts are added as if independent, so the estimate
leaves out the coupling from stage to stage: in the chain the second stage and the arbiter see the slower output
edges of the stage ahead, which sets their delays and makes the arrival difference miss the balance."""

import argparse
import json
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from offset_sigma import CORNER, HIGH, LOW, PROCESS, TEMP_C, VDD, CheckError, agrees, read_result  # noqa: E402

from efmir import chain as chains  # noqa: E402
from efmir.cells import ARBITER_X1, ARBSTAGE_X1, Cell  # noqa: E402
from efmir.puf import (Conditions, PufError, Resolution, instance_seeds, kit_section, read_resolution_ns,  # noqa: E402
                       run)

KIT = "sky130A"

# The sign-off bench's sample 1: two stages, challenge 0, seeds 1 to 64
STAGES = 2
CHALLENGE = (0,) * STAGES
SAMPLE = 1
INSTANCES = 64

# setseed K gives the same normal sequence to whatever devices come first, so
# lone stage K draws what the first stage of chain K draws, and its load what
# the second stage draws. The estimate is therefore not independent of the
# chains' figure: the two share those draws and differ only in the circuits
# around them.
STAGE_SEEDS = instance_seeds(1, INSTANCES)

# Lone stage: both inputs on one ramp of a 0.05 ns slew (20% to 80%)
RAMP_NS = 0.05 / 0.6
LAUNCH_NS = 0.2
STAGE_STOP_NS = 1.0
STAGE_STEP_PS = 2

# Arbiter sensitivity: the balance current of the nominal arbiter bisected at
# two launch skews (B minus A), 16 steps read 5 ns after the release as for
# the nominal offset of a latch type
RELEASE_NS = 0.1
SKEWS_PS = (-2.0, 2.0)
BRACKET_UA = 32.0
BALANCE_STEPS = 16
DECIDE_NS = 5.0
ARBITER_STEP_PS = 10

FIT_FIELDS = ("t0_ns", "tau_ns", "settle_ns", "sigma_ua", "lines", "resolution_ns")
MARKED = re.compile(r"^(stage|skew)\s+(\d+)\s*(.*)$")


# Figures

def read_fit(path: Path, corner: str = CORNER) -> Resolution:
    """The arbiter's resolution fit at corner from resolution.json."""
    cell = ARBITER_X1.full_name
    values = {name: read_result(path, cell, corner, name) for name in FIT_FIELDS}
    mean = json.loads(Path(path).read_text())[cell][corner].get("mean_ua")
    if isinstance(mean, bool) or not isinstance(mean, (int, float)) or not math.isfinite(mean):
        raise CheckError(f"{path}: {cell} at {corner} has mean_ua {mean!r}, which is no number")
    if values["lines"] != int(values["lines"]):
        raise CheckError(f"{path}: {cell} at {corner} has {values['lines']:g} lines")
    return Resolution(mean_ua=float(mean), **{**values, "lines": int(values["lines"])})


def sensitivity(balances_ua: list[float], skews_ps: tuple[float, ...] = SKEWS_PS) -> float:
    """Change of the arbiter's balance current per ps of launch skew (B minus A), uA/ps.

    A later B lets A win, which pulls left low, so the balance must push more
    charge into left and grows more negative. A slope of any other sign means
    the deck is wrong.
    """
    if len(balances_ua) != 2 or len(skews_ps) != 2 or skews_ps[0] == skews_ps[1]:
        raise CheckError("the sensitivity needs the balances at two different skews")
    slope = (balances_ua[1] - balances_ua[0]) / (skews_ps[1] - skews_ps[0])
    if not slope < 0:
        raise CheckError(f"the balance current moves by {slope:+.4f} uA/ps of skew, not toward the left node")
    return slope


def arbiter_time(sigma_ua: float, slope_ua_per_ps: float) -> float:
    return sigma_ua / abs(slope_ua_per_ps)


def estimate(stage_ps: float, arbiter_ps: float, stages: int = STAGES) -> float:
    return math.sqrt(stages * stage_ps ** 2 + arbiter_ps ** 2)


# Decks

def instance_line(name: str, cell: Cell, nets: dict[str, str]) -> str:
    return f"{name} {' '.join(nets[port] for port in cell.ports)} {cell.full_name}"


def stage_deck(netlist: Path, conditions: Conditions, seeds: list[int]) -> str:
    """Lone stages, C low, each loaded by a stage like the next one of a chain: both outputs' 50% times."""
    half = conditions.vdd / 2
    lines = [f"* {ARBSTAGE_X1.full_name} path-delay difference at {conditions.name}, {len(seeds)} instances",
             *conditions.header(), f'.include "{Path(netlist).resolve()}"',
             "vpwr vpwr 0 {vdd}",
             f"vin in 0 pwl(0 0 {LAUNCH_NS:g}n 0 {LAUNCH_NS + RAMP_NS!r}n {{vdd}})",
             instance_line("xstage", ARBSTAGE_X1, {"A": "in", "B": "in", "C": "0", "YA": "ya", "YB": "yb",
                                                   "VPWR": "vpwr", "VGND": "0"}),
             instance_line("xload", ARBSTAGE_X1, {"A": "ya", "B": "yb", "C": "0", "YA": "za", "YB": "zb",
                                                  "VPWR": "vpwr", "VGND": "0"}),
             ".control", "set num_threads=1", "set numdgt=15"]
    for number, seed in enumerate(seeds):
        lines += [f"* instance {number}", f"setseed {seed}", "reset",
                  f"tran {STAGE_STEP_PS}p {STAGE_STOP_NS:g}n 0 {STAGE_STEP_PS}p",
                  f"meas tran ta when v(ya)={half:g} rise=1", f"meas tran tb when v(yb)={half:g} rise=1",
                  f'echo "stage {number} $&ta $&tb"', "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def arbiter_deck(netlist: Path, conditions: Conditions) -> str:
    """The nominal arbiter's balance current at each launch skew, bisected from +-BRACKET_UA. Q carries
    its largest Liberty load and QN is open, as in the resolution fit."""
    read = RELEASE_NS + RAMP_NS + DECIDE_NS
    lines = [f"* {ARBITER_X1.full_name} balance current against launch skew at {conditions.name}, nominal cell",
             *conditions.header(), f'.include "{Path(netlist).resolve()}"',
             "vpwr vpwr 0 {vdd}",
             f"va a 0 pwl(0 0 {RELEASE_NS:g}n 0 {RELEASE_NS + RAMP_NS!r}n {{vdd}})",
             f"vb b 0 pwl(0 0 {RELEASE_NS:g}n 0 {RELEASE_NS + RAMP_NS!r}n {{vdd}})",
             instance_line("x0", ARBITER_X1, {"A": "a", "B": "b", "Q": "q", "QN": "qn", "VPWR": "vpwr", "VGND": "0"}),
             f"cload q 0 {ARBITER_X1.loads[-1]:g}p", "ibal x0.left x0.right dc 0",
             ".control", "set num_threads=1", "set numdgt=15"]
    for number, skew in enumerate(SKEWS_PS):
        lines.append(f"* skew {skew:g} ps")
        for source, shift in (("va", -skew / 2), ("vb", skew / 2)):
            start = (RELEASE_NS * 1e3 + shift) * 1e-12
            lines.append(f"alter @{source}[pwl] = [ 0 0 {start!r} 0 {start + RAMP_NS * 1e-9!r} {conditions.vdd:g} ]")
        lines += ["setplot const", f"let lo = {-BRACKET_UA * 1e-6:g}", f"let hi = {BRACKET_UA * 1e-6:g}",
                  f"repeat {BALANCE_STEPS}", "setplot const", "let mid = (lo + hi) / 2", "alter ibal dc = mid",
                  f"tran {ARBITER_STEP_PS}p {read + ARBITER_STEP_PS / 1000:g}n 0 {ARBITER_STEP_PS}p",
                  f"meas tran vl find v(x0.left) at={read:g}n", f"meas tran vr find v(x0.right) at={read:g}n",
                  "let fell = vl lt vr", 'set fell = "$&fell"', "setplot const",
                  "if $fell", "let hi = mid", "else", "let lo = mid", "end",
                  "destroy all", "end",
                  "let width = hi - lo", f'echo "skew {number} $&lo $&width"']
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# Printed output

def read_marked(text: str, kind: str, count: int, fields: int) -> list[list[float]]:
    """The numbers of every 'kind N ...' line, N from 0 to count - 1. A missing, doubled, short or garbled
    line raises."""
    found = {}
    for line in text.splitlines():
        marked = MARKED.match(line.strip())
        if marked is None or marked[1] != kind:
            continue
        number = int(marked[2])
        if number in found:
            raise CheckError(f"ngspice printed two {kind} lines for {number}")
        words = marked[3].split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"cannot read the {kind} line '{line.strip()}'") from None
        if len(values) != fields or not all(math.isfinite(value) for value in values):
            raise CheckError(f"the {kind} line '{line.strip()}' holds no {fields} finite numbers")
        found[number] = values
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise CheckError(f"ngspice printed no {kind} line for {', '.join(map(str, missing[:5]))}")
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise CheckError(f"ngspice printed a {kind} line for {extra[0]}, past the {count} in the deck")
    return [found[number] for number in range(count)]


def stage_differences(rows: list[list[float]]) -> list[float]:
    """A to YA delay minus B to YB delay of each stage, ps. Both inputs share one ramp."""
    for ta, tb in rows:
        if min(ta, tb) <= LAUNCH_NS * 1e-9:
            raise CheckError(f"an output crossed half supply at {min(ta, tb) * 1e9:g} ns, before its input edge")
    return [(ta - tb) * 1e12 for ta, tb in rows]


def balance_ua(low: float, width: float) -> float:
    """The middle of a bisection's last bin, uA, from its lower end and width in A. A bin on the bracket's
    edge raises."""
    step = 2 * BRACKET_UA / 2 ** BALANCE_STEPS
    low, high = low * 1e6, (low + width) * 1e6
    if not math.isclose(width * 1e6, step, rel_tol=1e-4):
        raise CheckError(f"the bisection ended on [{low:g}, {high:g}] uA, not on one step of {step:g} uA")
    if low < -BRACKET_UA + step / 2 or high > BRACKET_UA - step / 2:
        raise CheckError(f"the balance current lies outside +-{BRACKET_UA:g} uA")
    return (low + high) / 2


# Runs

def chain_skews(netlists: tuple[Path, Path], conditions: Conditions, window: chains.Windows,
                seeds: list[int], folder: Path) -> tuple[list[float], list[float], int, float]:
    started = time.monotonic()
    chain = chains.Chain(STAGES, (CHALLENGE,))
    nominal = chains.scout(chain, replace(conditions, mismatch=False), netlists, window, folder / "scout", KIT)
    measured = chains.measure(chain, conditions, netlists, seeds, window, nominal, (0,), folder / "chains",
                              "balancing skews", KIT)
    return ([instance.balance_ps[0] for instance in measured], [instance.arrival_ps[0] for instance in measured],
            sum(instance.runs for instance in measured), time.monotonic() - started)


def parts(netlists: tuple[Path, Path], conditions: Conditions, folder: Path) -> tuple[list[float], list[float], float]:
    started = time.monotonic()
    text = run(stage_deck(netlists[0], conditions, STAGE_SEEDS), folder / "stages", KIT)
    rows = read_marked(text, "stage", len(STAGE_SEEDS), 2)
    text = run(arbiter_deck(netlists[1], replace(conditions, mismatch=False)), folder / "arbiter", KIT)
    balances = [balance_ua(*row) for row in read_marked(text, "skew", len(SKEWS_PS), 2)]
    return rows, balances, time.monotonic() - started


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    parser.add_argument("--results", type=Path, help="resolution.json to read (default: build/lib/resolution.json)")
    arguments = parser.parse_args()
    root = arguments.root.resolve()
    results = arguments.results or root / "build" / "lib" / "resolution.json"
    folder = root / "build" / "checks" / "chain_sigma"
    seeds = instance_seeds(SAMPLE, INSTANCES)
    started = time.monotonic()

    try:
        fit = read_fit(results)
        read_ns = read_resolution_ns(root / "build" / "lib" / f"efmir__{CORNER}.lib", ARBITER_X1)
        window = chains.windows(fit, read_ns)
        netlists = chains.check_netlists(root)
        conditions = Conditions(CORNER, kit_section(KIT, f"{PROCESS}_mm"), TEMP_C, VDD)

        # Chains beside the lone stages and the arbiter, two sessions at once
        with ThreadPoolExecutor(max_workers=2) as pool:
            chain_job = pool.submit(chain_skews, netlists, conditions, window, seeds, folder)
            parts_job = pool.submit(parts, netlists, conditions, folder)
            skews, arrivals, runs, chain_seconds = chain_job.result()
            rows, balances, parts_seconds = parts_job.result()

        differences = stage_differences(rows)
        slope = sensitivity(balances)
        measured = statistics.stdev(skews)
        stage = statistics.stdev(differences)
        arbiter = arbiter_time(fit.sigma_ua, slope)
        second = estimate(stage, arbiter)
        if measured <= 0 or second <= 0:
            raise CheckError("a sigma came out zero, so mismatch does not act")
    except (CheckError, PufError) as error:
        print(f"chain_sigma: {error}", file=sys.stderr)
        return 1

    delay = statistics.fmean(ta for ta, _ in rows) * 1e12 - (LAUNCH_NS + RAMP_NS / 2) * 1e3
    ratio = second / measured
    verdict = "agrees" if agrees(ratio) else "DIFFERS"
    print(f"{ARBITER_X1.full_name} chain of {STAGES} {ARBSTAGE_X1.full_name} at {CORNER}, challenge "
          f"{''.join(map(str, CHALLENGE))}, seeds {seeds[0]} to {seeds[-1]}")
    print(f"chain: balancing skew sigma {measured:.3f} ps over {len(skews)} chains (mean {statistics.fmean(skews):+.3f} ps), "
          f"arrival difference sigma {statistics.stdev(arrivals):.3f} ps, {runs} bisection runs, {chain_seconds:.0f} s")
    print(f"stage: path-delay difference sigma {stage:.3f} ps over {len(differences)} lone stages, seeds "
          f"{STAGE_SEEDS[0]} to {STAGE_SEEDS[-1]} (mean {statistics.fmean(differences):+.3f} ps, A to YA {delay:.1f} ps)")
    print(f"arbiter: balance {balances[0]:+.4f} uA at {SKEWS_PS[0]:+g} ps and {balances[1]:+.4f} uA at {SKEWS_PS[1]:+g} ps "
          f"of skew, {slope:+.4f} uA/ps; fit sigma {fit.sigma_ua:.4f} uA is {arbiter:.3f} ps ({parts_seconds:.0f} s)")
    print(f"estimate: sqrt({STAGES} x {stage:.3f}^2 + {arbiter:.3f}^2) = {second:.3f} ps")
    print(f"chain sigma: measured {measured:.3f} ps, estimate {second:.3f} ps, ratio {ratio:.3f} "
          f"(limits {LOW} to {HIGH}), {verdict}, {time.monotonic() - started:.0f} s")
    return 0 if agrees(ratio) else 1


if __name__ == "__main__":
    sys.exit(main())
