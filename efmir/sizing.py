"""The objective of efmir size: the worst expected flip rate of a candidate sizing over the sizing conditions."""

import math
import re
import shutil
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from efmir import characterise, delay_bound, metrics, optimise
from efmir.cells import Cell
from efmir.corners import LIMITS, Corner
from efmir.mc import condition_name
from efmir.puf import Conditions, Instance, instance_seeds, kit_section, measure, predicted_bit
from efmir.size_table import Entry, SizeError, apply, position, read_table, snap, variables

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-55.0, 125.0)
SUPPLIES = (1.62, 1.98)
ENROLMENT = ("tt", 25.0, 1.8)
SCREENED = 4

INSTANCES = 64

# Seed blocks of the objective and the re-scoring. With 64 and 512 instances
# they take seeds 128001 to 128064 and 1024513 on, apart from the sign-off
# samples (from 1) and the fits (64001 to 64064).
OBJECTIVE_SAMPLE = 2001
RESCORE_SAMPLE = 2002
RESCORE_INSTANCES = 512

# Balance currents in bins of 0.0625 uA, about 0.02 to 0.06 of the cells'
# sigma, so that the margin takes many values inside half a sigma
MARGIN_STEPS = 10

# Width of the kernel that turns a margin into a flip probability, in sigma.
# An instance further than three widths from balance counts as a whole flip
# or none, as in the hard count.
KERNEL_SIGMA = 0.05


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        return condition_name(self.process, self.temp, self.vdd)

    def session(self, kit: str) -> Conditions:
        return Conditions(self.name, kit_section(kit, f"{self.process}_mm"), self.temp, self.vdd)


def sizing_conditions() -> list[Condition]:
    """The twenty: every process at both temperatures and both supplies."""
    return [Condition(process, temp, vdd) for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES]


def enrolment() -> Condition:
    return Condition(*ENROLMENT)


@dataclass(frozen=True)
class Flips:
    """One condition against enrolment: the expected flip rate, the hard count and sigma in uA."""

    expected: float
    hard: int
    instances: int
    sigma: float


def margins(enrolled: list[float], balances: list[float]) -> list[float]:
    """Each instance's balance at the condition over sigma there, signed so that a negative margin is a bit
    that differs from enrolment."""
    if len(enrolled) != len(balances) or len(balances) < 2:
        raise SizingError(f"{len(enrolled)} enrolment balances against {len(balances)} at the condition")
    sigma = statistics.stdev(balances)
    if not sigma > 0:
        raise SizingError("every instance has the same balance")
    return [math.copysign(1.0, before) * after / sigma for before, after in zip(enrolled, balances)]


def flip_probability(margin: float, kernel: float = KERNEL_SIGMA) -> float:
    return 0.5 * math.erfc(margin / (kernel * math.sqrt(2)))


def flips(cell: Cell, enrolled: list[float], balances: list[float]) -> Flips:
    found = margins(enrolled, balances)
    expected = sum(flip_probability(margin) for margin in found) / len(found)
    hard = sum(predicted_bit(cell, before) != predicted_bit(cell, after) for before, after in zip(enrolled, balances))
    return Flips(expected, hard, len(found), statistics.stdev(balances))


@dataclass(frozen=True)
class Score:
    """A candidate's flips at each condition it was scored at."""

    by_condition: dict[str, Flips]

    @property
    def worst(self) -> tuple[str, Flips]:
        """The condition with the highest expected rate, the hard count then the name deciding ties."""
        return max(self.by_condition.items(), key=lambda item: (item[1].expected, item[1].hard, item[0]))

    @property
    def value(self) -> float:
        return self.worst[1].expected


def seeds(instances: int = INSTANCES, sample: int = OBJECTIVE_SAMPLE) -> list[int]:
    return instance_seeds(sample, instances)


def balances(cell: Cell, netlist: Path, condition: Condition, chosen: list[int], folder: Path, kit: str) -> list[float]:
    found: list[Instance] = measure(cell, netlist, condition.session(kit), 1, chosen, folder, "sizing margin", kit,
                                    steps=MARGIN_STEPS)
    return [instance.balance_ua[0] for instance in found]


def score(cell: Cell, netlist: Path, conditions: list[Condition], chosen: list[int], folder: Path,
          kit: str = "sky130A", jobs: int = 1) -> Score:
    """Balance currents of the instances at enrolment and at each condition, one session each and jobs
    sessions at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        enrolled = pool.submit(balances, cell, netlist, enrolment(), chosen, Path(folder) / "enrolment", kit)
        found = {condition.name: pool.submit(balances, cell, netlist, condition, chosen, Path(folder) / condition.name, kit)
                 for condition in conditions}
        return Score({name: flips(cell, enrolled.result(), future.result()) for name, future in found.items()})


def screen(initial: Score, conditions: list[Condition], count: int = SCREENED) -> list[Condition]:
    """The count conditions with the highest expected flip rate at the initial sizing, worst first."""
    ranked = sorted(conditions, key=lambda condition: (initial.by_condition[condition.name].expected,
                                                        initial.by_condition[condition.name].hard, condition.name),
                    reverse=True)
    return ranked[:count]


# candidate netlists

def candidate_netlist(template: str, entries: list[Entry]) -> str:
    """The schematic's netlist with every device of the table at the table's W and L."""
    sizes = {device.upper(): entry for entry in entries for device in entry.devices}
    seen = set()

    def sized(match):
        device = match[1].upper().removeprefix("X")
        entry = sizes.get(device)
        if entry is None:
            return match[0]
        seen.add(device)
        line = match[0]
        for key, value in (("L", entry.l), ("W", entry.w)):
            line, count = re.subn(rf"(?<=\s){key}=[0-9.]+(?=\s)", f"{key}={value.normalize():f}", line)
            if count != 1:
                raise SizeError(f"device {match[1]} has {count} {key}= settings on its line")
        return line

    written = re.sub(r"^(X\w+)\s.*$", sized, template, flags=re.MULTILINE)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizeError(f"the netlist has no device {', '.join(missing)}")
    return written


def rescored_gain(before: int, after: int, bits: int) -> tuple[float, float, float]:
    """The gain in flip rate (before less after) on the same bits, with its 95% interval from the two
    Wilson intervals (Newcombe's method for a difference)."""
    first, second = before / bits, after / bits
    first_interval, second_interval = metrics.wilson(before, bits), metrics.wilson(after, bits)
    low_first, high_first = first_interval.low, first_interval.high
    low_second, high_second = second_interval.low, second_interval.high
    gain = first - second
    low = gain - math.sqrt((first - low_first) ** 2 + (high_second - second) ** 2)
    high = gain + math.sqrt((high_first - first) ** 2 + (second - low_second) ** 2)
    return gain, low, high




# the run

# A final sizing whose worst condition was not among those optimised adds it
# and runs again, at most this many times
REPEATS = 2


@dataclass
class Candidate:
    """One evaluated sizing: its sizes, its value (inf when the delay bound rejected it) and its figures."""

    sizes: tuple
    value: float
    score: Score | None = None
    verdict: object = None
    leakage_w: float | None = None


@dataclass
class SizeRun:
    algo: str
    variables: list
    initial: tuple
    best: tuple
    screened: list
    initial_all: Score
    best_all: Score
    bound: tuple
    results: list
    leakage_w: tuple
    simulations: int
    seconds: float
    arcs: tuple = ({}, {})

    @property
    def uncovered(self) -> str | None:
        """The best sizing's worst condition where the search never ran, after the last repeat."""
        worst = self.best_all.worst[0]
        return None if worst in {condition.name for condition in self.screened} else worst


class Evaluator:
    """Scores batches of candidate sizes, one worker a candidate, each in a run folder of its own."""

    def __init__(self, cell: Cell, entries: list[Entry], variables: list, template: str, folder: Path,
                 conditions: list[Condition], chosen: list[int], bound, jobs: int, kit: str, delays, judge):
        self.cell, self.entries, self.variables, self.template = cell, entries, variables, template
        self.folder, self.conditions, self.chosen, self.bound = Path(folder), conditions, chosen, bound
        self.jobs, self.kit, self.delays, self.judge = jobs, kit, delays, judge
        self.evaluated: dict[tuple, Candidate] = {}
        self.simulations = 0

    def netlist(self, sizes: tuple, folder: Path) -> Path:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.cell.full_name}.spice"
        path.write_text(candidate_netlist(self.template, apply(self.entries, self.variables, sizes)))
        return path

    def one(self, index: int, sizes: tuple) -> Candidate:
        folder = self.folder / f"candidate{index}"
        netlist = self.netlist(sizes, folder)
        verdict = self.judge(self.delays(self.cell, netlist, folder / "arcs", self.kit), self.bound)
        leakage = leakage_w(self.cell, netlist, folder / "leakage", self.kit)
        if not verdict.accepted:
            return Candidate(sizes, math.inf, None, verdict, leakage)
        found = score(self.cell, netlist, self.conditions, self.chosen, folder, self.kit)
        return Candidate(sizes, found.value, found, verdict, leakage)

    def __call__(self, points) -> list[float]:
        batch = [snap(point, self.variables) for point in points]
        start = len(self.evaluated)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(self.one, range(start, start + len(batch)), batch))
        for candidate in found:
            self.evaluated[candidate.sizes] = candidate
            self.simulations += slow_sessions(self.cell) + 1 + (len(self.conditions) + 1 if candidate.score else 0)
        self.write()
        return [candidate.value for candidate in found]

    def write(self) -> None:
        """Every candidate scored so far, with its leakage, in candidates.csv beside the run folders."""
        names = [f"{variable.entry}.{variable.key}" for variable in self.variables]
        rows = [",".join(["candidate", *names, "expected_flips", "worst_condition", "hard_flips", "worst_arc_ps",
                          "leakage_nw"])]
        for index, candidate in enumerate(self.evaluated.values()):
            worst = candidate.score.worst if candidate.score else ("rejected", None)
            rows.append(",".join([str(index), *(str(size) for size in candidate.sizes),
                                  f"{candidate.value:.6f}" if math.isfinite(candidate.value) else "inf", worst[0],
                                  str(worst[1].hard) if worst[1] else "", f"{candidate.verdict.delay * 1e12:.2f}",
                                  f"{candidate.leakage_w * 1e9:.4f}"]))
        (self.folder / "candidates.csv").write_text("\n".join(rows) + "\n")


def leakage_w(cell: Cell, netlist: Path, folder: Path, kit: str) -> float:
    """The leakage averaged over every input state at enrolment, in W."""
    corner = Corner(enrolment().name, ENROLMENT[0], ENROLMENT[2], ENROLMENT[1])
    values, failed = characterise.measure(cell, corner, netlist, folder, "static", kit)
    by_state = characterise.leakage(cell, corner, characterise.Measures(values, failed))
    return sum(by_state.values()) / len(by_state)


OPTIMISERS = {"pso": optimise.pso, "abc": optimise.abc}


def run_size(cell: Cell, root: Path, algo: str, population: int, epochs: int, seed: int, limit: int, instances: int,
             jobs: int, kit: str, echo, delays, bound_of, judge, stop_after: int | None = None) -> SizeRun:
    """Screen the twenty conditions at the initial sizing, optimise on the worst SCREENED, score the best
    over all twenty, and run again with any condition that is worse than those."""
    started = time.monotonic()
    entries = read_table(root / cell.folder / "sizes.toml")
    chosen_variables = variables(entries)
    if not chosen_variables:
        raise SizingError(f"{cell.full_name}'s size table has no range with more than one size")
    template_path = root / "build" / "schematic" / f"{cell.full_name}.spice"
    try:
        template = template_path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {template_path}: {error.strerror or error}; run efmir build {cell.name}") from None
    folder = root / "build" / "size" / f"{cell.full_name}-{algo}-s{seed}"
    if folder.exists():
        shutil.rmtree(folder)
    chosen = seeds(instances)
    every = sizing_conditions()
    initial = snap(position(entries, chosen_variables), chosen_variables)
    grid = lambda point: tuple(float(size) for size in snap(point, chosen_variables))

    def sized(sizes: tuple, name: str) -> Path:
        path = folder / name / f"{cell.full_name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(candidate_netlist(template, apply(entries, chosen_variables, sizes)))
        return path

    # bound and screening at the initial sizing
    initial_netlist = sized(initial, "initial")
    initial_arcs = delays(cell, initial_netlist, folder / "initial" / "arcs", kit)
    bound = bound_of(initial_arcs)
    echo(f"[size] delay bound {bound.delay * 1e12:.1f} ps, from {arc_name(bound.arc)} at {bound.condition}")
    initial_all = score(cell, initial_netlist, every, chosen, folder / "initial", kit, jobs)
    screened = screen(initial_all, every)
    echo(f"[size] initial worst {initial_all.value:.4f} at {initial_all.worst[0]}; optimising at "
         f"{', '.join(condition.name for condition in screened)}")
    simulations = len(every) + 1 + slow_sessions(cell)

    results = []
    for repeat in range(REPEATS + 1):
        evaluator = Evaluator(cell, entries, chosen_variables, template, folder / f"run{repeat}", screened, chosen,
                              bound, jobs, kit, delays, judge)
        clock = time.monotonic()

        def progress(epoch):
            echo(f"[size] epoch {epoch.epoch}: best {epoch.best:.4f}, {epoch.evaluations} new of {epoch.candidates}, "
                 f"{epoch.rejected} rejected, {time.monotonic() - clock:.0f} s")

        lower = [float(variable.lower) for variable in chosen_variables]
        upper = [float(variable.upper) for variable in chosen_variables]
        options = {"particles": population} if algo == "pso" else {"sources": population, "limit": limit}
        result = OPTIMISERS[algo](evaluator, lower, upper, epochs=epochs, seed=seed, snap=grid, callback=progress,
                                  stop_after=stop_after, start=[float(size) for size in initial], **options)
        simulations += evaluator.simulations
        best = snap(result.best, chosen_variables)
        if not math.isfinite(result.value):
            raise SizingError("every candidate broke the delay bound, the initial sizing among them")
        best_all = score(cell, sized(best, f"best{repeat}"), every, chosen, folder / f"best{repeat}", kit, jobs)
        simulations += len(every) + 1
        results.append(result)
        worst = best_all.worst[0]
        if worst in {condition.name for condition in screened}:
            break
        if repeat == REPEATS:
            echo(f"[size] after {REPEATS} repeats the best sizing is still worst at {worst}, which was not optimised")
            break
        screened.append(next(condition for condition in every if condition.name == worst))
        echo(f"[size] the best sizing is worst at {worst}: running again with it")

    leakage = (leakage_w(cell, initial_netlist, folder / "initial" / "leakage", kit),
               leakage_w(cell, sized(best, "best"), folder / "best" / "leakage", kit))
    best_arcs = delays(cell, sized(best, "best"), folder / "best" / "arcs", kit)
    return SizeRun(algo, chosen_variables, initial, best, screened, initial_all, best_all, bound, results, leakage,
                   simulations + 2 + slow_sessions(cell), time.monotonic() - started, (initial_arcs, best_arcs))


def slow_sessions(cell: Cell) -> int:
    """ngspice sessions of one sizing's arcs: at each slow condition a static session, and a scan and a
    timing session for each run copy."""
    return len(delay_bound.SLOW_CORNERS) * (1 + 2 * len(characterise.runs(cell)))


def arc_name(arc) -> str:
    return f"{arc.related} to {arc.output} {arc.edge}"


def slow_delays(root: Path):
    """Every arc's delay at both slow sizing conditions, at the bound's slew and load: {condition: {arc: s}}."""
    corners = delay_bound.load_corners(root / LIMITS)

    def delays(cell: Cell, netlist: Path, folder: Path, kit: str) -> dict:
        return {corner.name: delay_bound.arc_delays(cell, corner, netlist, Path(folder) / corner.name, kit)
                for corner in corners}
    return delays


def report(cell: Cell, run: SizeRun, seed: int, population: int, epochs: int, instances: int, command: str,
           stop_after: int | None = None) -> str:
    """The run report: convergence, sizes, the worst conditions, the delay bound and leakage."""
    names = [f"{variable.entry}.{variable.key}" for variable in run.variables]
    lines = [f"# efmir size {cell.name}, {run.algo.upper()}, seed {seed}", "",
             f"Written by `{command}`, {population} {'particles' if run.algo == 'pso' else 'food sources'} by {epochs} epochs"
             f"{'' if stop_after is None or stop_after >= epochs else f', stopped after epoch {stop_after}'}, "
             f"{instances} single-bit instances (seeds {seeds(instances)[0]} to {seeds(instances)[-1]}) on the "
             f"schematic's netlist. {run.simulations} ngspice sessions in {run.seconds / 60:.1f} min.", "",
             f"Optimised at {', '.join(condition.name for condition in run.screened)}. The delay bound is "
             f"{run.bound.delay * 1e12:.1f} ps, from {arc_name(run.bound.arc)} at {run.bound.condition} at the initial "
             f"sizing, at a {delay_bound.SLEW_NS:g} ns input slew and {delay_bound.LOAD_PF * 1000:g} fF.", ""]
    if run.uncovered:
        lines += [f"After {REPEATS} repeats the best sizing is still worst at {run.uncovered}, where the search "
                  "never ran, so this run is not finished.", ""]
    for number, result in enumerate(run.results):
        lines += [f"## Convergence{'' if number == 0 else f', run {number + 1}'}", "",
                  "| epoch | best expected flips | candidates | new | rejected |", "|---|---|---|---|---|"]
        lines += [f"| {epoch.epoch} | {epoch.best:.4f} | {epoch.candidates} | {epoch.evaluations} | {epoch.rejected} |"
                  for epoch in result.history]
        lines.append("")
    lines += ["## Sizes", "", "| variable | initial um | best um |", "|---|---|---|"]
    lines += [f"| {name} | {before} | {after} |" for name, before, after in zip(names, run.initial, run.best)]
    lines += ["", "## Worst conditions over all twenty", "", "| sizing | worst condition | expected flips | hard flips |"
              " leakage nW |", "|---|---|---|---|---|"]
    for label, found, watts in (("initial", run.initial_all, run.leakage_w[0]), ("best", run.best_all, run.leakage_w[1])):
        name, figures = found.worst
        lines.append(f"| {label} | {name} | {figures.expected:.4f} | {figures.hard} of {figures.instances} | "
                     f"{watts * 1e9:.3f} |")
    lines += ["", "## Arcs", "", f"Every arc at a {delay_bound.SLEW_NS:g} ns input slew and "
              f"{delay_bound.LOAD_PF * 1000:g} fF, in ps, initial then best.", "",
              "| arc | " + " | ".join(run.arcs[0]) + " |", "|---|" + "---|" * len(run.arcs[0])]
    for arc in sorted(run.bound.arcs):
        lines.append(f"| {arc_name(arc)} | " + " | ".join(
            f"{run.arcs[0][name][arc] * 1e12:.1f}, {run.arcs[1][name][arc] * 1e12:.1f}" for name in run.arcs[0]) + " |")
    lines += ["", "## Every condition", "", "| condition | initial expected | initial hard | best expected | best hard |",
              "|---|---|---|---|---|"]
    for condition in sizing_conditions():
        before, after = run.initial_all.by_condition[condition.name], run.best_all.by_condition[condition.name]
        lines.append(f"| {condition.name} | {before.expected:.4f} | {before.hard} | {after.expected:.4f} | {after.hard} |")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Rescored:
    """Hard flips of the initial and the best sizing's extracted netlists at one condition, on the same
    unseen instances, and the gain with its 95% interval."""

    condition: str
    before: int
    after: int
    instances: int

    @property
    def gain(self) -> tuple[float, float, float]:
        return rescored_gain(self.before, self.after, self.instances)

    @property
    def significant(self) -> bool:
        _, low, high = self.gain
        return low > 0 or high < 0


def rescore(cell: Cell, netlists: tuple[Path, Path], conditions: list[Condition], folder: Path, kit: str,
            jobs: int, instances: int = RESCORE_INSTANCES) -> list[Rescored]:
    """Both netlists on seeds that the objective never used, at each condition against enrolment."""
    chosen = instance_seeds(RESCORE_SAMPLE, instances)
    before, after = (score(cell, netlist, conditions, chosen, Path(folder) / label, kit, jobs)
                     for netlist, label in zip(netlists, ("initial", "best")))
    return [Rescored(condition.name, before.by_condition[condition.name].hard, after.by_condition[condition.name].hard,
                     instances) for condition in conditions]


def rescore_report(found: list[Rescored]) -> str:
    lines = ["## Re-scored on the extracted netlists", "",
             f"Hard flips of {found[0].instances} single-bit instances (seeds {instance_seeds(RESCORE_SAMPLE, found[0].instances)[0]} "
             f"on), which the objective never used, at the worst condition of each sizing.", "",
             "| condition | initial | best | gain | 95% interval | verdict |", "|---|---|---|---|---|---|"]
    for item in found:
        gain, low, high = item.gain
        verdict = "gain" if low > 0 else "loss" if high < 0 else "no gain"
        lines.append(f"| {item.condition} | {item.before} | {item.after} | {gain:+.4f} | {low:+.4f} to {high:+.4f} | "
                     f"{verdict} |")
    return "\n".join(lines) + "\n"
