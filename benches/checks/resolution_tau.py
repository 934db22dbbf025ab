#!/usr/bin/env python3
"""Regeneration tau of a latch-type cell at tt from one nominal cell, held against the fit of efmir lib."""

import argparse
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from offset_sigma import (CELLS, CORNER, HIGH, LOW, PROCESS, STORAGE, TEMP_C, VDD, CheckError,  # noqa: E402
                          agrees, instance_line, kit_folder, model_lines, read_result, run)

# t runs from the release edge at half supply to the storage nodes parting by
# half a supply. The first output to reach half supply is printed but not
# fitted, because the open output climbs past half supply while the nodes sit
# at the metastable point (0.84 V for latch_x1). On that side its time stops
# following ln(imbalance) below about 1e-2 sigma.
RELEASE_NS = 0.5
RAMP_NS = 0.05 / 0.6
STEP_PS = 10
STOP_NS = 6.0
REFERENCE_UA = 1.0
IMBALANCES = (1e-1, 1e-2, 1e-3, 1e-4)

# The smallest imbalance is 1e-4 sigma, a fraction of a nA, so the balance is
# bisected in two stages. ngspice keeps six digits in a string variable, which
# would stall a single bisection near 1e-12 A. The second stage bisects an
# offset from the first stage's lower bound, and alter adds the two in double
# precision.
BRACKET_UA = 32.0
COARSE_STEPS = 16
FINE_STEPS = 14
DECIDE_NS = 3.0

# Every local slope must lie within this share of the fitted tau
BEND = 0.2


def outputs(cell: str) -> tuple[str, str]:
    loaded, other = (port.lower() for port in CELLS[cell]["ports"] if port not in CELLS[cell]["release"]
                     and port not in ("VPWR", "VGND"))
    return loaded, other


def circuit(cell: str, netlist: Path, models: list[str], load_pf: float, title: str) -> list[str]:
    loaded, _ = outputs(cell)
    return [f"* {cell} {title} at {CORNER}, nominal cell", *models, ".param MC_MM_SWITCH=0",
            f'.include "{netlist}"', f".temp {TEMP_C}", instance_line(cell),
            f"vpwr vpwr 0 {VDD}", f"vrelease release 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + RAMP_NS:.6f}n {VDD})",
            f"cload {loaded} 0 {load_pf:g}p", f"i1 x1.{STORAGE[0]} x1.{STORAGE[1]} dc 0"]


def bisection(steps: int, apply: str) -> list[str]:
    """Bisection between $low and $high. The upper bound is where the left node falls."""
    return [f"repeat {steps}",
            "let middle = ($low + $high) / 2", 'set middle = "$&middle"',
            f"alter i1 dc = {apply}",
            f"tran {STEP_PS}p {DECIDE_NS + STEP_PS / 1000:g}n",
            f"meas tran vl find v(x1.{STORAGE[0]}) at={DECIDE_NS}n",
            f"meas tran vr find v(x1.{STORAGE[1]}) at={DECIDE_NS}n",
            "if vl < vr", 'set high = "$middle"', "else", 'set low = "$middle"', "end",
            "destroy all", "end"]


def balance_deck(cell: str, netlist: Path, models: list[str], load_pf: float) -> str:
    lines = circuit(cell, netlist, models, load_pf, "balance current") + [
        ".control", f"set low = {-BRACKET_UA * 1e-6:g}", f"set high = {BRACKET_UA * 1e-6:g}",
        *bisection(COARSE_STEPS, "$middle"),
        'echo "coarse $low $high"',
        'set base = "$low"', "let width = $high - $low", 'set width = "$&width"',
        "set low = 0", 'set high = "$width"',
        *bisection(FINE_STEPS, "$base + $middle"),
        'echo "fine $base $low $high"',
        "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_balance(text: str) -> float:
    """The balance current in A from the two echoed stages. A coarse stage that ends on the bracket raises."""
    stages = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("coarse", "fine"):
            try:
                stages[words[0]] = [float(word) for word in words[1:]]
            except ValueError:
                raise CheckError(f"cannot read the bisection line '{line.strip()}'") from None
    if "coarse" not in stages or "fine" not in stages or len(stages["coarse"]) != 2 or len(stages["fine"]) != 3:
        raise CheckError("ngspice printed no complete bisection")
    low, high = stages["coarse"]
    if not low < high or low <= -BRACKET_UA * 1e-6 or high >= BRACKET_UA * 1e-6:
        raise CheckError(f"the balance current lies outside +-{BRACKET_UA:g} uA")
    base, fine_low, fine_high = stages["fine"]
    if base != low or not 0 <= fine_low < fine_high <= (high - low) * (1 + 1e-5):
        raise CheckError("the second stage of the bisection left the first stage's interval")
    return base + (fine_low + fine_high) / 2


def points_deck(cell: str, netlist: Path, models: list[str], load_pf: float, currents: list[float]) -> str:
    loaded, other = outputs(cell)
    lines = circuit(cell, netlist, models, load_pf, "resolution time near balance") + [".control"]
    for number, current in enumerate(currents):
        lines += [f"alter i1 dc = {current!r}", f"tran {STEP_PS}p {STOP_NS}n",
                  f"wrdata point{number}.txt v(release) v(x1.{STORAGE[0]}) v(x1.{STORAGE[1]}) v({loaded}) v({other})",
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def read_wave(path: Path, signals: int) -> list[list[float]]:
    """Columns of a wrdata file: time, then each signal. A short or garbled file raises."""
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise CheckError(f"{path}: cannot read '{line.strip()}'") from None
        if len(fields) != 2 * signals:
            raise CheckError(f"{path}: a row holds {len(fields)} fields, not {2 * signals}")
        rows.append(fields)
    if len(rows) < 2:
        raise CheckError(f"{path} holds no waveform")
    return [[row[0] for row in rows]] + [[row[2 * index + 1] for row in rows] for index in range(signals)]


def crossing(times: list[float], values: list[float], level: float) -> float | None:
    """First rising crossing of level, interpolated between samples."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def fit(points: list[tuple[str, float, float]]) -> tuple[float, dict[str, float]]:
    """tau and each side's t0 for t = t0 + tau x, with one slope and an intercept per side, by least squares."""
    numerator = denominator = 0.0
    means = {}
    for side in sorted({side for side, _, _ in points}):
        xs = [x for each, x, _ in points if each == side]
        ts = [t for each, _, t in points if each == side]
        if len(xs) < 2:
            raise CheckError(f"the {side} side has {len(xs)} points, too few for a slope")
        means[side] = (statistics.fmean(xs), statistics.fmean(ts))
        numerator += sum((x - means[side][0]) * (t - means[side][1]) for x, t in zip(xs, ts))
        denominator += sum((x - means[side][0]) ** 2 for x in xs)
    if denominator == 0:
        raise CheckError("every point has the same imbalance, so tau cannot be fitted")
    tau = numerator / denominator
    return tau, {side: mean_t - tau * mean_x for side, (mean_x, mean_t) in means.items()}


def local_slopes(points: list[tuple[str, float, float]]) -> list[tuple[str, float, float, float]]:
    """Slope between each pair of neighbouring imbalances on one side: side, both x and the slope."""
    slopes = []
    for side in sorted({side for side, _, _ in points}):
        ordered = sorted((x, t) for each, x, t in points if each == side)
        for (x_low, t_low), (x_high, t_high) in zip(ordered, ordered[1:]):
            slopes.append((side, x_low, x_high, (t_high - t_low) / (x_high - x_low)))
    return slopes


def straight(slopes: list[float], tau: float) -> bool:
    return tau > 0 and all(abs(slope - tau) <= BEND * tau for slope in slopes)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    parser.add_argument("--cell", choices=sorted(CELLS), default="efmir_latch_x1")
    parser.add_argument("--results", type=Path, help="resolution.json to check (default: build/lib/resolution.json)")
    arguments = parser.parse_args()
    root, cell = arguments.root.resolve(), arguments.cell
    results = arguments.results or root / "build" / "lib" / "resolution.json"
    loaded, other = outputs(cell)
    half = VDD / 2

    try:
        sigma_ua = read_result(results, cell, CORNER, "sigma_ua")
        tau_ns = read_result(results, cell, CORNER, "tau_ns")
        load_pf = read_result(results, cell, CORNER, "load_pf")
        step = 2 * BRACKET_UA * 1e-6 / 2 ** (COARSE_STEPS + FINE_STEPS)
        if step > 0.01 * min(IMBALANCES) * sigma_ua * 1e-6:
            raise CheckError(f"the bisection resolves {step:.3g} A, too coarse for {min(IMBALANCES):g} of {sigma_ua} uA")
        netlist = root / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise CheckError(f"{netlist} is missing")
        kit = kit_folder()
        models = model_lines(kit, PROCESS)
        folder = root / "build" / "checks" / "resolution_tau" / cell

        # Balance
        balance = read_balance(run(balance_deck(cell, netlist, models, load_pf), folder / "balance", kit))

        # Points on both sides
        plan = [(side, scale) for side in (1, -1) for scale in IMBALANCES]
        currents = [balance + side * scale * sigma_ua * 1e-6 for side, scale in plan]
        run(points_deck(cell, netlist, models, load_pf, currents), folder / "points", kit)
        rows, points = [], []
        for number, (side, scale) in enumerate(plan):
            times, release, left, right, first, second = read_wave(folder / "points" / f"point{number}.txt", 5)
            falls = STORAGE[0] if side > 0 else STORAGE[1]
            if (left[-1] < right[-1]) != (side > 0):
                raise CheckError(f"point {number}: {falls} should end low but does not, so the balance is off")
            start = crossing(times, release, half)
            split = crossing(times, [abs(a - b) for a, b in zip(left, right)], half)
            if start is None or split is None:
                raise CheckError(f"point {number}: the storage nodes are not {half:g} V apart by {STOP_NS:g} ns")
            name = f"{falls} falls"
            x = math.log(REFERENCE_UA / (scale * sigma_ua))
            points.append((name, x, (split - start) * 1e9))
            rows.append((name, scale, x, (split - start) * 1e9,
                         *((None if at is None else (at - start) * 1e9) for at in
                           (crossing(times, first, half), crossing(times, second, half)))))
        tau, intercepts = fit(points)
    except CheckError as error:
        print(f"{cell}: {error}", file=sys.stderr)
        return 1

    slopes = local_slopes(points)
    print(f"{cell} at {CORNER}, nominal cell, {loaded.upper()} loaded with {load_pf:g} pF, "
          f"balance current {balance * 1e6:+.6f} uA, sigma {sigma_ua:g} uA")
    print(f"{'side':12} {'imbalance':>10} {'ln(1uA/dI)':>11} {'split ns':>9} "
          f"{loaded.upper() + ' ns':>8} {other.upper() + ' ns':>8}")
    for name, scale, x, split, first, second in rows:
        shown = ["-" if value is None else f"{value:.4f}" for value in (first, second)]
        print(f"{name:12} {scale:>6.0e} sig {x:>11.3f} {split:>9.4f} {shown[0]:>8} {shown[1]:>8}")
    for side, x_low, x_high, slope in slopes:
        print(f"{side:12} slope from ln {x_low:.2f} to {x_high:.2f}: {slope * 1e3:.2f} ps")
    for side, t0 in intercepts.items():
        print(f"{side:12} t0 {t0:.4f} ns")

    ratio = tau / tau_ns
    bent = not straight([slope for *_, slope in slopes], tau)
    verdict = "DIFFERS" if not agrees(ratio) else "agrees" if not bent else "NOT STRAIGHT"
    print(f"tau: second simulation {tau * 1e3:.2f} ps, fitted {tau_ns * 1e3:.2f} ps, ratio {ratio:.3f} "
          f"(limits {LOW} to {HIGH}), {verdict}")
    if bent:
        print(f"a local slope lies more than {BEND:.0%} from the fitted one, so t does not follow ln(imbalance)",
              file=sys.stderr)
    return 0 if agrees(ratio) and not bent else 1


if __name__ == "__main__":
    sys.exit(main())
