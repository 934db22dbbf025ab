#!/usr/bin/env python3
"""Resolution time of efmir_latch_x1 over mismatch instances, from EN rising to the first output at half swing."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_n55C_1v62": ("ss", -55, 1.62),
    "ss_125C_1v62": ("ss", 125, 1.62),
}

EN_RISE_NS = 2.0
STOP_NS = 10.0


def deck(corner: str, instances: int, seed: int, netlist: Path, kit: Path, load_ff: float) -> str:
    process, temp, vdd = CORNERS[corner]
    half = vdd / 2
    lines = [
        f"* efmir_latch_x1 resolution time, {instances} mismatch instances at {corner}",
        f'.lib "{kit}/libs.tech/combined/sky130.lib.spice" {process}_mm',
        f'.include "{netlist}"',
        f".option seed={seed}",
        f".temp {temp}",
        f"VPWR vpwr 0 {vdd}",
        f"VEN en 0 PWL(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.05}n {vdd})",
    ]

    # Q carries the load and QB is open, the worst legal split
    for index in range(instances):
        lines.append(f"X{index} en q{index} qb{index} vpwr 0 efmir_latch_x1")
        lines.append(f"C{index} q{index} 0 {load_ff}f")
    lines.append(f".meas tran t_en when v(en)={half} rise=1")
    for index in range(instances):
        lines.append(f".meas tran t_q{index} when v(q{index})={half} rise=1")
        lines.append(f".meas tran t_qb{index} when v(qb{index})={half} rise=1")
    lines += [
        f".tran 5p {STOP_NS}n",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata instance0.txt v(en) v(q0) v(qb0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(log: str, instances: int) -> list[float | None]:
    """Per-instance time, or None where neither output crossed. Every measure must be reported, as a value or as failed."""
    values, failed = {}, set()
    for match in re.finditer(r"^\s*(t_\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    for match in re.finditer(r"^\s*(?:\.meas\s+\w+\s+)?(t_\w+)\b[^\n]*\bfailed", log, re.MULTILINE | re.IGNORECASE):
        failed.add(match.group(1).lower())
    if "t_en" not in values:
        raise SystemExit("ngspice gave no t_en, so the run cannot be read")
    times = []
    for index in range(instances):
        keys = (f"t_q{index}", f"t_qb{index}")
        silent = [key for key in keys if key not in values and key not in failed]
        if silent:
            raise SystemExit(f"ngspice reported nothing for {', '.join(silent)}")
        found = [values[key] for key in keys if key in values]
        times.append(min(found) - values["t_en"] if found else None)
    return times


def crossing(times: list[float], values: list[float], level: float) -> float | None:
    """First rising crossing of level, interpolated between samples."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def instance0_from_waveform(path: Path, half: float) -> float | None:
    """Resolution time of instance 0 read again from its waveform, apart from ngspice's .meas."""
    columns = [[float(field) for field in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not columns or len(columns[0]) != 6:
        raise SystemExit(f"{path} does not hold three time and value pairs")
    time = [row[0] for row in columns]
    en, q, qb = ([row[column] for row in columns] for column in (1, 3, 5))
    start = crossing(time, en, half)
    ends = [value for value in (crossing(time, q, half), crossing(time, qb, half)) if value is not None]
    if start is None:
        raise SystemExit(f"EN never rises through {half} V in {path}")
    return min(ends) - start if ends else None


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss_n55C_1v62")
    parser.add_argument("--instances", type=int, default=64)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--load-ff", type=float, default=3.0)
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/efmir_latch_x1.spice"))
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    if not arguments.netlist.is_file():
        raise SystemExit(f"{arguments.netlist} is missing: run signoff extract first")
    folder = Path("build/probes/resolution") / f"{arguments.corner}-s{arguments.seed}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/combined/spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(arguments.corner, arguments.instances, arguments.seed,
                                         arguments.netlist.resolve(), kit, arguments.load_ff))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")

    times = parse(result.stdout + result.stderr, arguments.instances)
    again = instance0_from_waveform(folder / "instance0.txt", CORNERS[arguments.corner][2] / 2)
    resolved = sorted(time * 1e12 for time in times if time is not None)
    unresolved = len(times) - len(resolved)
    print(f"corner {arguments.corner}, seed {arguments.seed}, {arguments.instances} instances, Q load {arguments.load_ff} fF")
    if resolved:
        print(f"resolution time ps: least {resolved[0]:.1f}, median {statistics.median(resolved):.1f}, "
              f"greatest {resolved[-1]:.1f}")
        print("slowest five ps: " + ", ".join(f"{time:.1f}" for time in resolved[-5:]))
    print(f"unresolved after {STOP_NS - EN_RISE_NS:.0f} ns: {unresolved}")
    first = "unresolved" if times[0] is None else f"{times[0] * 1e12:.1f}"
    second = "unresolved" if again is None else f"{again * 1e12:.1f}"
    print(f"instance 0 ps: {first} by .meas, {second} from its waveform")

    # The two readings of instance 0 must agree to 1 ps, or neither is trusted
    if (times[0] is None) != (again is None) or (again is not None and abs(times[0] - again) > 1e-12):
        print("instance 0: .meas and the waveform disagree")
        return 1
    return 1 if not resolved else 0


if __name__ == "__main__":
    sys.exit(main())
