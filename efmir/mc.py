"""efmir mc: PUF words of one cell, or of the arbiter's chain, under the kit's mismatch, at one condition and at enrolment."""

import math
import shutil
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from efmir import chain as chains
from efmir import metrics
from efmir.cells import ARBITER_X1, ARBSTAGE_X1, Cell
from efmir.corners import PROCESSES
from efmir.puf import (INSTANCE_STEPS, NOMINAL_STEPS, RELEASE_NS, Conditions, PufError, below_one_step, disagreements,
                       instance_seeds, kit_section, measure, nominal_offset, resolution, step_ua)

# Every session stays within this many devices, because each nfet_01v8
# expands the kit's 48 bins and costs about 0.82 MB
MAX_DEVICES = 8000

ENROLMENT = ("tt", 25.0, 1.8)

# The arbiter's word is a chain of this many stages under --word challenges
CHAIN_STAGES = 4


class McError(RuntimeError):
    pass


def condition_name(process: str, temp: float, vdd: float) -> str:
    """The corner naming of the specification: ss_n55C_1v62."""
    degrees = f"n{-temp:02g}" if temp < 0 else f"{temp:03g}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{degrees}C_{volts}"


def device_count(path: Path) -> int:
    """Devices of one cell, from its size table: every entry lists the devices that share it."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        raise McError(f"cannot read the size table {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise McError(f"the size table {path} is garbled: {error}") from None
    count = 0
    for name, entry in table.items():
        devices = entry.get("devices") if isinstance(entry, dict) else None
        if not isinstance(devices, list) or not devices or not all(isinstance(device, str) for device in devices):
            raise McError(f"the size table {path}: entry {name} has no list of devices")
        for key in ("w", "l"):
            if not isinstance(entry.get(key), (int, float)) or entry[key] <= 0:
                raise McError(f"the size table {path}: entry {name} has no positive {key}")
        count += len(devices)
    if count == 0:
        raise McError(f"the size table {path} lists no device")
    return count


@dataclass
class Study:
    cell: Cell
    process: str
    temp: float
    vdd: float
    instances: int
    word: int
    seed: int
    extracted: bool
    stages: int | None = None

    @property
    def condition(self) -> str:
        return condition_name(self.process, self.temp, self.vdd)

    @property
    def folder_name(self) -> str:
        source = "extracted" if self.extracted else "schematic"
        stages = f"-c{self.stages or CHAIN_STAGES}" if self.cell == ARBITER_X1 else ""
        return f"{self.condition}-w{self.word}{stages}-i{self.instances}-s{self.seed}-{source}"

    def netlist(self, root: Path, cell: Cell | None = None) -> Path:
        kind = "extracted" if self.extracted else "schematic"
        return root / "build" / kind / f"{(cell or self.cell).full_name}.spice"


def check(study: Study, root: Path) -> int:
    """Everything that can be refused before a simulation: returns the devices of one session."""
    if not study.cell.reset:
        raise McError(f"{study.cell.full_name} is no PUF bit: efmir mc runs the latch types, and arbiter_x1 with "
                      f"its chain of {ARBSTAGE_X1.name}")
    if study.stages is not None and study.cell != ARBITER_X1:
        raise McError("--stages sets the length of the arbiter's chain, and only arbiter_x1 has one")
    if study.stages is not None and study.stages < 1:
        raise McError("--stages must be 1 or more")
    if study.process not in PROCESSES:
        raise McError(f"unknown corner '{study.process}'. Known corners: {', '.join(PROCESSES)}")
    if not -60 <= study.temp <= 130 or not 1.0 <= study.vdd <= 2.2:
        raise McError(f"{study.temp:g} C and {study.vdd:g} V lie outside the models' range for this kit")
    if study.instances < 3 or study.word < 1 or study.seed < 1:
        raise McError("--instances must be 3 or more, --word and --seed 1 or more")
    if study.cell == ARBITER_X1:
        stages = study.stages or CHAIN_STAGES
        cells = (ARBSTAGE_X1, ARBITER_X1)
        devices = stages * device_count(root / ARBSTAGE_X1.folder / "sizes.toml") + \
            device_count(root / ARBITER_X1.folder / "sizes.toml")
        if devices > MAX_DEVICES:
            raise McError(f"a chain of {stages} stages is {devices} devices, past the {MAX_DEVICES} of one session")
        if study.word > 2 ** stages:
            raise McError(f"a chain of {stages} stages has {2 ** stages} challenges, fewer than --word {study.word}")
    else:
        cells = (study.cell,)
        devices = study.word * device_count(root / study.cell.folder / "sizes.toml")
        if devices > MAX_DEVICES:
            raise McError(f"a word of {study.word} cells is {devices} devices, past the {MAX_DEVICES} of one session")
    for cell in cells:
        netlist = study.netlist(root, cell)
        if not netlist.is_file():
            which = "signoff extract, through `efmir build " if study.extracted else "`efmir build "
            raise McError(f"{netlist.relative_to(root)} is missing: {which}{cell.name}` writes it")
    return devices


def interval(item: metrics.Interval, digits: int = 4) -> str:
    return f"{item.value:.{digits}f} (95% {item.low:.{digits}f} to {item.high:.{digits}f}, n = {item.size})"


def empty_folder(study: Study, root: Path) -> Path:
    folder = root / "build" / "mc" / study.cell.full_name / study.folder_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def timed(echo):
    """A runner of labelled stages that echoes each one's time."""
    def stage(label, work):
        echo(f"[mc] {label}")
        started = time.monotonic()
        result = work()
        echo(f"[mc] {label} took {time.monotonic() - started:.1f} s")
        return result
    return stage


def shared_figures(study: Study, words: dict, offset: float, offsets: list[float], unit: str) -> dict:
    """Bias, flips, uniqueness, sigma and offset over sigma of a study, each with its interval. sigma is
    named by its unit."""
    responses = metrics.Responses(words, study.word)
    ones = sum(bit for word in words[study.condition].values() for bit in word)
    total = study.instances * study.word
    flips = round(metrics.flips(responses, study.condition) * total)
    sigma, ratio = metrics.offset_in_sigma(offset, offsets)
    return {
        "bias": metrics.wilson(ones, total),
        "flips": metrics.wilson(flips, total),
        "uniqueness": metrics.uniqueness_interval(responses),
        f"sigma_{unit}": sigma,
        "offset_in_sigma": ratio,
    }


def run(study: Study, root: Path, kit: str = "sky130A", echo=print) -> dict:
    """Runs the study into build/mc/CELL/RUN and returns its figures. Nothing is left in the folder's
    results unless every stage passed."""
    devices = check(study, root)
    if study.cell == ARBITER_X1:
        return run_chain(study, root, devices, kit, echo)
    folder = empty_folder(study, root)
    netlist = study.netlist(root)
    seeds = instance_seeds(study.seed, study.instances)
    echo(f"[mc] {study.cell.full_name} at {study.condition}: {study.instances} instances of {study.word} bits, "
         f"{devices} devices a session, seeds {seeds[0]} to {seeds[-1]}, {netlist.relative_to(root)}")
    stage = timed(echo)

    corner = Conditions(study.condition, kit_section(kit, f"{study.process}_mm"), study.temp, study.vdd)
    resolved = stage(f"resolution fit at {study.condition}", lambda: resolution(
        study.cell, corner, netlist, folder / "fit", kit, study.instances)[0])
    measured = stage(f"responses at {resolved.resolution_ns:.2f} ns and balance currents at {study.condition}",
                     lambda: measure(study.cell, netlist, corner, study.word, seeds, folder / "corner", "mc", kit,
                                     stop_ns=RELEASE_NS + resolved.resolution_ns, steps=INSTANCE_STEPS))
    words = {study.condition: {instance.number: instance.bits for instance in measured}}

    # Enrolment on the same netlist and seeds, which gives the same draws
    if (study.process, study.temp, study.vdd) != ENROLMENT:
        process, temp, vdd = ENROLMENT
        enrolment = Conditions(metrics.ENROLMENT, kit_section(kit, f"{process}_mm"), temp, vdd)
        typical = stage(f"resolution fit at {metrics.ENROLMENT}", lambda: resolution(
            study.cell, enrolment, netlist, folder / "enrolment-fit", kit, study.instances)[0])
        enrolled = stage(f"enrolment at {metrics.ENROLMENT}, read at {typical.resolution_ns:.2f} ns", lambda: measure(
            study.cell, netlist, enrolment, study.word, seeds, folder / "enrolment", "mc enrolment", kit,
            stop_ns=RELEASE_NS + typical.resolution_ns))
        words[metrics.ENROLMENT] = {instance.number: instance.bits for instance in enrolled}

    nominal_conditions = Conditions(study.condition, corner.models, study.temp, study.vdd, mismatch=False)
    nominal = stage(f"nominal offset at {study.condition}", lambda: nominal_offset(
        study.cell, netlist, nominal_conditions, folder / "nominal", kit))

    # The sign of every balance current must predict its response
    wrong = disagreements(study.cell, measured, INSTANCE_STEPS)
    if wrong:
        raise McError(f"{len(wrong)} bits resolve against the sign of their balance current: " + "; ".join(wrong[:4]))
    balances = [value for instance in measured for value in instance.balance_ua]

    figures = {
        **shared_figures(study, words, nominal, balances, "ua"),
        "offset_ua": nominal,
        "resolution": resolved,
    }
    metrics.write_responses(folder / "responses.csv", words)
    (folder / "summary.txt").write_text(summary(study, figures) + "\n")
    echo(summary(study, figures))
    echo(f"[mc] wrote {(folder / 'responses.csv').relative_to(root)}")
    return figures


def run_chain(study: Study, root: Path, devices: int, kit: str, echo) -> dict:
    """The arbiter's study: chains of --stages arbstage_x1 and the arbiter under --word challenges. Offsets
    are balancing launch skews in ps, and sigma comes from the first challenge of every chain."""
    stages = study.stages or CHAIN_STAGES
    chain = chains.Chain(stages, chains.draw_challenges(study.word, stages))
    folder = empty_folder(study, root)
    netlists = (study.netlist(root, ARBSTAGE_X1), study.netlist(root, ARBITER_X1))
    seeds = instance_seeds(study.seed, study.instances)
    challenges = " ".join("".join(str(bit) for bit in challenge) for challenge in chain.challenges)
    echo(f"[mc] {ARBITER_X1.full_name} chains of {stages} {ARBSTAGE_X1.full_name} at {study.condition}: "
         f"{study.instances} chains, {devices} devices a session, seeds {seeds[0]} to {seeds[-1]}, "
         f"{', '.join(str(path.relative_to(root)) for path in netlists)}")
    echo(f"[mc] challenges from seed {chains.CHALLENGE_SEED}, C of the first stage first: {challenges}")
    stage = timed(echo)

    def conditions_run(conditions: Conditions, label: str, balanced: tuple[int, ...]):
        fit = stage(f"resolution fit of {ARBITER_X1.full_name} at {conditions.name}", lambda: resolution(
            ARBITER_X1, conditions, netlists[1], folder / f"{label}-fit", kit, study.instances)[0])
        window = chains.windows(fit)
        nominal = replace(conditions, mismatch=False)
        arrivals = chains.scout(chain, nominal, netlists, window, folder / f"{label}-scout", kit)
        measured = stage(f"chains at {conditions.name}, read {window.read_ns:.2f} ns after the later arrival",
                         lambda: chains.measure(chain, conditions, netlists, seeds, window, arrivals, balanced,
                                                folder / label, "mc", kit))
        return fit, window, nominal, arrivals, measured

    try:
        corner = Conditions(study.condition, kit_section(kit, f"{study.process}_mm"), study.temp, study.vdd)
        resolved, window, nominal, arrivals, measured = conditions_run(corner, "corner", (0,))
        words = {study.condition: {instance.number: instance.bits for instance in measured}}
        if (study.process, study.temp, study.vdd) != ENROLMENT:
            process, temp, vdd = ENROLMENT
            enrolment = Conditions(metrics.ENROLMENT, kit_section(kit, f"{process}_mm"), temp, vdd)
            enrolled = conditions_run(enrolment, "enrolment", ())[-1]
            words[metrics.ENROLMENT] = {instance.number: instance.bits for instance in enrolled}
        every = tuple(range(len(chain.challenges)))
        balanced = stage(f"nominal chain at {study.condition}", lambda: chains.measure(
            chain, nominal, netlists, None, window, arrivals, every, folder / "nominal", "mc nominal", kit)[0])
    except PufError as error:
        raise McError(str(error)) from None

    # The sign of every balancing skew must predict its response
    wrong = chains.disagreements(measured)
    if wrong:
        raise McError(f"{len(wrong)} responses differ from the sign of their balancing skew: " + "; ".join(wrong[:4]))
    skews = [instance.balance_ps[0] for instance in measured]
    offset = chains.largest_skew(balanced.balance_ps)

    figures = {
        **shared_figures(study, words, offset, skews, "ps"),
        "offset_ps": offset,
        "nominal_ps": dict(balanced.balance_ps),
        "resolution": resolved,
        "late_reads": sum(instance.late_reads for instance in measured),
    }
    metrics.write_responses(folder / "responses.csv", words)
    text = chain_summary(study, chain, figures)
    (folder / "summary.txt").write_text(text + "\n")
    echo(text)
    echo(f"[mc] wrote {(folder / 'responses.csv').relative_to(root)}")
    return figures


def chain_summary(study: Study, chain: chains.Chain, figures: dict) -> str:
    resolved = figures["resolution"]
    step = chains.step_ps()
    offset = f"{figures['offset_ps']:+.3f} ps"
    ratio = interval(figures["offset_in_sigma"])
    if abs(figures["offset_ps"]) < step:
        offset = f"below {step:.2g} ps (one bisection step)"
        ratio = f"below {step / figures['sigma_ps'].value:.2g} (one bisection step over sigma)"
    nominal = ", ".join(f"{value:+.3f}" for _, value in sorted(figures["nominal_ps"].items()))
    lines = [
        f"{ARBITER_X1.full_name} chains of {chain.stages} {ARBSTAGE_X1.full_name} at {study.condition} against "
        f"enrolment at {metrics.ENROLMENT}, {study.instances} chains under {study.word} challenges, seeds from "
        f"{instance_seeds(study.seed, study.instances)[0]}",
        f"bias              {interval(figures['bias'])}",
        f"stability (flips) {interval(figures['flips'])}",
        f"uniqueness        {interval(figures['uniqueness'])} at enrolment",
        f"offset over sigma {ratio}",
        f"sigma             {interval(figures['sigma_ps'], 3)} ps of launch skew under the first challenge, nominal "
        f"offset {offset}, the largest of {nominal} ps (bisection steps {step:g} ps)",
        f"resolution        the arbiter's t0 {resolved.t0_ns:.3f} ns and tau {resolved.tau_ns:.4f} ns, output settling "
        f"{resolved.settle_ns:.3f} ns; all but 1e-6 resolved {math.ceil(resolved.resolution_ns * 100) / 100:.2f} ns "
        f"after the later arrival, where {figures['late_reads']} responses were read, the rest once settled",
    ]
    return "\n".join(lines)


def summary(study: Study, figures: dict) -> str:
    resolved = figures["resolution"]
    ratio, offset = interval(figures["offset_in_sigma"]), f"{figures['offset_ua']:+.4f} uA"

    # A nominal balance in the bin next to zero is only a bound
    if below_one_step(figures["offset_ua"], NOMINAL_STEPS):
        step = step_ua(NOMINAL_STEPS)
        ratio = f"below {step / figures['sigma_ua'].value:.2g} (one bisection step over sigma)"
        offset = f"below {step:.2g} uA (one bisection step)"
    lines = [
        f"{study.cell.full_name} at {study.condition} against enrolment at {metrics.ENROLMENT}, "
        f"{study.instances} instances of {study.word} bits, seeds from {instance_seeds(study.seed, study.instances)[0]}",
        f"bias              {interval(figures['bias'])}",
        f"stability (flips) {interval(figures['flips'])}",
        f"uniqueness        {interval(figures['uniqueness'])} at enrolment",
        f"offset over sigma {ratio}",
        f"sigma             {interval(figures['sigma_ua'], 3)} uA, nominal offset {offset} "
        f"(balance steps {step_ua(INSTANCE_STEPS):g} uA)",
        f"resolution        t0 {resolved.t0_ns:.3f} ns and tau {resolved.tau_ns:.4f} ns of the slowest of {resolved.lines} "
        f"instances near balance, output settling {resolved.settle_ns:.3f} ns; all but 1e-6 resolved by "
        f"{math.ceil(resolved.resolution_ns * 100) / 100:.2f} ns, where the responses were read",
    ]
    return "\n".join(lines)


def run_cli(study: Study, root: Path, kit: str, echo) -> None:
    try:
        run(study, root, kit, echo)
    except (McError, PufError, metrics.ResponseError) as error:
        raise McError(str(error)) from None
