"""The sign-off bench puf_CELL of a latch-type cell or of the arbiter's chain. signoff runs it once for
each corner and sample: python3 -m efmir.puf_bench CELL, from the project's root."""

import os
import statistics
import sys
import time
from dataclasses import replace
from pathlib import Path

from efmir import chain as chains
from efmir import metrics
from efmir.cells import ARBITER_X1, UnknownCell, lookup
from efmir.puf import (RELEASE_NS, Conditions, PufError, instance_seeds, kit_section, measure,
                       nominal_offset, read_fit, read_resolution_ns, read_signoff_header)

# 64 single-bit instances a sample, each a run of its own with its own seed.
# 64 copies in one netlist cost 8 to 12 s a transient; one copy about 0.1 s.
INSTANCES = 64

# The offset deck only gives sigma, so bins of 8 steps (0.25 uA) do. Against
# 12 steps, sigma moved by 0.4% and 0.6% in the two samples at ss, -55 C. The
# nominal offset is bisected finer.
SIGMA_STEPS = 8

ENROLMENT = ("tt", 25.0, 1.8)

# An arbiter instance is a chain of two arbstage_x1 under all four
# challenges. Sigma comes from the balancing skews of the first challenge.
CHAIN_STAGES = 2
SIGMA_CHALLENGE = 0


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise PufError(f"{name} is not set: signoff sets it for every run of a command bench")
    return value


def number(name: str) -> float:
    try:
        return float(environment(name))
    except ValueError:
        raise PufError(f"{name} is '{os.environ[name]}', no number") from None


def progress(text: str) -> None:
    print(f"[puf] {text}", file=sys.stderr, flush=True)


def bench(cell_name: str, root: Path) -> dict[str, float]:
    cell = lookup(cell_name)
    header, seed, mismatch = read_signoff_header(Path(environment("SIGNOFF_HEADER")))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    process, temp, vdd = environment("SIGNOFF_PROCESS"), number("SIGNOFF_TEMP"), number("SIGNOFF_VDD")
    kit = os.environ.get("PDK", "sky130A")
    models = tuple(line for line in header if not line.lower().startswith((".temp", ".param vdd")))
    here = Conditions(corner, models, temp, vdd)
    if cell == ARBITER_X1:
        return chain_bench(root, here, netlist, folder, seed if mismatch else None, process, kit)

    nominal = nominal_offset(cell, netlist, replace(here, mismatch=False), folder / "nominal", kit)
    progress(f"{cell.full_name} at {corner}: nominal offset {nominal:+.4f} uA")
    if not mismatch:
        return {"offset": abs(nominal)}

    # Responses at the corner, read at the corner's resolution time
    seeds = instance_seeds(seed, INSTANCES)
    started = time.monotonic()
    stop = RELEASE_NS + read_resolution_ns(root / "build" / "lib" / f"efmir__{corner}.lib", cell)
    measured = measure(cell, netlist, here, 1, seeds, folder / "response", "response", kit, stop_ns=stop)
    words = {corner: {instance.number: instance.bits for instance in measured}}
    progress(f"responses of seeds {seeds[0]} to {seeds[-1]} read at {stop:g} ns, {time.monotonic() - started:.1f} s")

    # Enrolment on the same netlist and seeds, which gives the same draws
    if (process, temp, vdd) != ENROLMENT:
        started = time.monotonic()
        enrolment = Conditions(metrics.ENROLMENT, kit_section(kit, f"{ENROLMENT[0]}_mm"), *ENROLMENT[1:])
        stop = RELEASE_NS + read_resolution_ns(root / "build" / "lib" / f"efmir__{metrics.ENROLMENT}.lib", cell)
        enrolled = measure(cell, netlist, enrolment, 1, seeds, folder / "enrolment", "enrolment", kit, stop_ns=stop)
        words[metrics.ENROLMENT] = {instance.number: instance.bits for instance in enrolled}
        progress(f"enrolment read at {stop:g} ns, {time.monotonic() - started:.1f} s")
    elif corner != metrics.ENROLMENT:
        words[metrics.ENROLMENT] = words.pop(corner)
        corner = metrics.ENROLMENT

    # Balance currents of the same instances
    started = time.monotonic()
    balanced = measure(cell, netlist, here, 1, seeds, folder / "offset", "offset", kit, steps=SIGMA_STEPS)
    balances = [instance.balance_ua[0] for instance in balanced]
    runs = sum(instance.runs for instance in balanced)
    progress(f"balance currents in bins of {SIGMA_STEPS} steps, {runs} runs at the balance read, "
             f"{time.monotonic() - started:.1f} s")

    return sample_figures(words, 1, corner, balances, abs(nominal), folder)


def sample_figures(words: dict, width: int, corner: str, balances: list[float], offset: float,
                   folder: Path) -> dict[str, float]:
    """A sample run's figures from its words at the corner and at enrolment, which go to responses.csv."""
    responses = metrics.Responses(words, width)
    metrics.write_responses(folder / "responses.csv", words)
    sigma = statistics.stdev(balances)
    if sigma <= 0:
        raise PufError("every instance has the same balance")
    return {
        "bias": metrics.bias(responses, corner),
        "uniqueness": metrics.uniqueness(responses),
        "flips": metrics.flips(responses, corner),
        "sigma": sigma,
        "offset_in_sigma": offset / sigma,
    }


def chain_window(root: Path, corner: str) -> chains.Windows:
    """Windows of the chain's runs from the arbiter's fit at a corner, read at its Liberty attribute."""
    library = root / "build" / "lib"
    read = read_resolution_ns(library / f"efmir__{corner}.lib", ARBITER_X1)
    return chains.windows(read_fit(library / "resolution.json", ARBITER_X1, corner), read)


def chain_bench(root: Path, here: Conditions, netlist: Path, folder: Path, sample: int | None, process: str,
                kit: str) -> dict[str, float]:
    """The arbiter's figures from chains of CHAIN_STAGES stages: offset and sigma are launch skews in ps."""
    chain = chains.Chain(CHAIN_STAGES, chains.every_challenge(CHAIN_STAGES))
    netlists = chains.check_netlists(root, netlist)
    window = chain_window(root, here.name)
    nominal_here = replace(here, mismatch=False)

    started = time.monotonic()
    arrivals = chains.scout(chain, nominal_here, netlists, window, folder / "scout", kit)
    nominal = chains.measure(chain, nominal_here, netlists, None, window, arrivals, tuple(range(len(chain.challenges))),
                             folder / "nominal", "nominal offset", kit)[0]
    offset = abs(chains.largest_skew(nominal.balance_ps))
    skews = ", ".join(f"{value:+.3f}" for _, value in sorted(nominal.balance_ps.items()))
    progress(f"{ARBITER_X1.full_name} chain of {CHAIN_STAGES} at {here.name}: nominal balancing skews {skews} ps, "
             f"{time.monotonic() - started:.1f} s")
    if sample is None:
        return {"offset": offset}

    # Responses and the balancing skews of one challenge at the corner
    seeds = instance_seeds(sample, INSTANCES)
    started = time.monotonic()
    measured = chains.measure(chain, here, netlists, seeds, window, arrivals, (SIGMA_CHALLENGE,), folder / "response",
                              "responses and skews", kit)
    words = {here.name: {instance.number: instance.bits for instance in measured}}
    late = sum(instance.late_reads for instance in measured)
    progress(f"responses of seeds {seeds[0]} to {seeds[-1]}, {late} read at {window.read_ns:g} ns after the later "
             f"arrival, and skews of challenge {SIGMA_CHALLENGE}, {time.monotonic() - started:.1f} s")
    wrong = chains.disagreements(measured)
    if wrong:
        raise PufError(f"{len(wrong)} responses differ from the sign of their balancing skew: " + "; ".join(wrong[:4]))

    # Enrolment on the same netlists and seeds, which gives the same draws
    corner = here.name
    if (process, here.temp, here.vdd) != ENROLMENT:
        started = time.monotonic()
        enrolment = Conditions(metrics.ENROLMENT, kit_section(kit, f"{ENROLMENT[0]}_mm"), *ENROLMENT[1:])
        typical = chain_window(root, metrics.ENROLMENT)
        typical_arrivals = chains.scout(chain, replace(enrolment, mismatch=False), netlists, typical,
                                        folder / "enrolment-scout", kit)
        enrolled = chains.measure(chain, enrolment, netlists, seeds, typical, typical_arrivals, (), folder / "enrolment",
                                  "enrolment", kit)
        words[metrics.ENROLMENT] = {instance.number: instance.bits for instance in enrolled}
        progress(f"enrolment, {time.monotonic() - started:.1f} s")
    elif corner != metrics.ENROLMENT:
        words[metrics.ENROLMENT] = words.pop(corner)
        corner = metrics.ENROLMENT

    balances = [instance.balance_ps[SIGMA_CHALLENGE] for instance in measured]
    return sample_figures(words, len(chain.challenges), corner, balances, offset, folder)


def main(arguments: list[str]) -> int:
    if len(arguments) != 1:
        print("usage: python3 -m efmir.puf_bench CELL", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        figures = bench(arguments[0], root)
    except (PufError, UnknownCell, metrics.ResponseError) as error:
        print(f"puf_{arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
