#!/usr/bin/env python3
"""Offset sigma of a latch-type cell at tt from the kit's Vth sigma and each device's transconductance, held against the mismatch instances of efmir lib."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CORNER = "tt_025C_1v80"
PROCESS, TEMP_C, VDD = "tt", 25, 1.8
STORAGE = ("left", "right")
RAILS = ("vpwr", "vgnd")
LOW, HIGH = 0.67, 1.5
TIMEOUT_S = 600

CELLS = {
    "efmir_latch_x1": {"ports": ("EN", "Q", "QB", "VPWR", "VGND"), "release": ("EN",)},
    "efmir_nandsr_x1": {"ports": ("S_N", "R_N", "Q", "QN", "VPWR", "VGND"), "release": ("S_N", "R_N")},
}

# The scaling in vth_sigma is written for these mismatch terms of the kit. If
# the kit's text changes, the check stops rather than use a stale formula.
KIT_TERMS = {
    "nfet_01v8": ("sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
                  "delvto={swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"),
    "pfet_01v8": ("+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",),
}

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such (command|vector)|"
                           r"unable to open|could not find a valid modelname|too (few|many) parameters", re.IGNORECASE)
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    mult: float = 1.0

    def channel(self) -> tuple[str, str]:
        return self.drain, self.source


@dataclass(frozen=True)
class Term:
    device: Device
    share: float
    partner: Device | None = None
    below: bool = False


@dataclass(frozen=True)
class Point:
    gm: float
    gds: float
    gmbs: float


# Measured side

def read_result(path: Path, cell: str, corner: str, field: str) -> float:
    """One positive figure of resolution.json."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is garbled: {error}") from None
    entry = data.get(cell) if isinstance(data, dict) else None
    entry = entry.get(corner) if isinstance(entry, dict) else None
    if not isinstance(entry, dict):
        raise CheckError(f"{path} has no {cell} at {corner}")
    if field not in entry:
        raise CheckError(f"{path}: {cell} at {corner} has no {field}")
    value = entry[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"{path}: {cell} at {corner} has {field} {value!r}, which is no positive number")
    return float(value)


def instances(path: Path, cell: str, corner: str) -> int:
    count = read_result(path, cell, corner, "instances")
    if count != int(count) or count < 3:
        raise CheckError(f"{path}: {cell} at {corner} has {count:g} instances")
    return int(count)


def agrees(ratio: float) -> bool:
    return LOW <= ratio <= HIGH


# Kit

def kit_folder() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise CheckError(f"{folder / 'sky130.lib.spice'} is missing")
    return folder


def read_kit(folder: Path, name: str) -> str:
    try:
        return (folder / name).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {folder / name}: {error.strerror or error}") from None


def model_lines(folder: Path, process: str) -> list[str]:
    """The .param and .include lines of the kit's mismatch section, with absolute paths."""
    lines, inside = [], False
    for line in read_kit(folder, "sky130.lib.spice").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and words[1:] == [f"{process}_mm"]:
            inside = True
        elif inside and words[0].lower() == ".endl":
            break
        elif inside and words[0].lower() == ".include":
            lines.append(f'.include "{folder / words[1].strip(chr(34))}"')
        elif inside and words[0].lower() == ".param":
            lines.append(line.strip())
    if not lines:
        raise CheckError(f"{folder / 'sky130.lib.spice'} has no section {process}_mm")
    return lines


def mismatch_factor(folder: Path, process: str) -> float:
    for line in model_lines(folder, process):
        found = re.fullmatch(r"\.param\s+mismatch_factor\s*=\s*(\S+)", line, re.IGNORECASE)
        if found:
            return float(found[1])
    raise CheckError(f"the kit's section {process}_mm sets no mismatch_factor")


def matching(folder: Path, kind: str) -> float:
    """The kit's Vth matching constant of a device kind in V um, checked against the term vth_sigma assumes."""
    if kind not in KIT_TERMS:
        raise CheckError(f"no mismatch term is known for {kind}")
    constant = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*([-+0-9.eE]+)",
                         read_kit(folder, "continuous/models_global.spice"), re.MULTILINE)
    if constant is None:
        raise CheckError(f"the kit sets no sw_mm_vth0_sky130_fd_pr__{kind}")
    models = read_kit(folder, "continuous/models_fet.spice")
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{kind}\s", models, re.MULTILINE)
    if start is None:
        raise CheckError(f"the kit has no subcircuit sky130_fd_pr__{kind}")
    body = re.sub(r"\s", "", models[start.start():models.index(".model", start.start())])
    for term in KIT_TERMS[kind]:
        if re.sub(r"\s", "", term) not in body:
            raise CheckError(f"the kit's mismatch term of {kind} is not the one this check was written for")
    return float(constant[1])


def vth_sigma(kind: str, width: float, length: float, constant: float, mult: float = 1.0) -> float:
    """Standard deviation of one device's Vth in V, for W and L in um."""
    sigma = constant / math.sqrt(width * length * mult)
    if kind == "nfet_01v8":
        return sigma * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    if kind == "pfet_01v8":
        return sigma
    raise CheckError(f"no mismatch term is known for {kind}")


# Cell netlist

def read_devices(text: str, cell: str) -> list[Device]:
    """The transistors of one subcircuit of an extracted netlist, with nets in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
                raise CheckError(f"cannot read the device line '{line.strip()}'")
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                width, length = float(values["w"]), float(values["l"])
                mult = float(values.get("mult", values.get("m", 1)))
            except (KeyError, ValueError):
                raise CheckError(f"no W and L in '{line.strip()}'") from None
            kind = words[5].removeprefix("sky130_fd_pr__")
            devices.append(Device(words[0].lower(), kind, *(net.lower() for net in words[1:4]), width, length, mult))
    if not devices:
        raise CheckError(f"the netlist holds no transistor of {cell}")
    return devices


def terms(devices: list[Device]) -> list[Term]:
    """Every device that carries current on a storage node, or sits under one that does.

    A device on one node counts half, because the balance source takes current
    from one node and gives it to the other, so it moves their difference twice
    as fast as the same current on one side would. A device across both nodes
    acts exactly like the source and counts whole.
    """
    found = []
    for device in devices:
        ends = set(device.channel())
        on = ends & set(STORAGE)
        if not on:
            continue
        if len(ends) < 2:
            raise CheckError(f"{device.name} has its drain and source on one net")
        if on == set(STORAGE):
            found.append(Term(device, 1.0))
            continue
        (other,) = ends - on
        if other in RAILS:
            found.append(Term(device, 0.5))
            continue
        below = [each for each in devices if each is not device and other in each.channel()]
        if len(below) != 1 or not set(below[0].channel()) - {other} <= set(RAILS):
            raise CheckError(f"{device.name} stands on {other}, which is no stack of two devices down to a rail")
        found += [Term(device, 0.5, below[0]), Term(below[0], 0.5, device, below=True)]
    if not found:
        raise CheckError(f"no device carries current on {' or '.join(STORAGE)}")
    return found


def effective_gm(term: Term, points: dict[str, Point]) -> float:
    """The change of a device's current on its storage node per volt of its Vth, with the nodes held.

    In a stack the shared node moves, so the upper device is degenerated by the
    lower one's gds and the lower one is seen through the upper one's source.
    """
    own = points[term.device.name]
    if term.partner is None:
        return own.gm
    other = points[term.partner.name]
    if term.below:
        upper = other.gm + other.gmbs + other.gds
        return own.gm * upper / (upper + own.gds)
    upper = own.gm + own.gmbs + own.gds
    return own.gm * other.gds / (other.gds + upper)


def hand_sigma(contributions: list[float]) -> float:
    return math.sqrt(sum(value ** 2 for value in contributions))


# ngspice

def spice_path(device: Device, parameter: str) -> str:
    return f"@m.x1.{device.name}.msky130_fd_pr__{device.kind}[{parameter}]"


def instance_line(cell: str, release: str = "release") -> str:
    nodes = {"VPWR": "vpwr", "VGND": "0"}
    ports = [release if port in CELLS[cell]["release"] else nodes.get(port, port.lower()) for port in CELLS[cell]["ports"]]
    return f"x1 {' '.join(ports)} {cell}"


# The decision point is the metastable point of the released cell, both storage
# nodes equal (0.84 V for latch_x1 at tt), where an instance near balance sits
# while it resolves. One .op with the nodes tied by a 0 V source lands on it.
# Note that the feet are deep in triode there and count for almost nothing,
# although a 10 mV step on a foot's gate moves the balance as far as the same
# step on a pull-down, because much of the decision is made while the release
# edge is still rising. The larger gm of the pull-downs and pull-ups at this
# point makes up for it at tt, to within about 15% for latch_x1 and 30% for
# nandsr_x1 of the sum of those steps. With the 9% scatter of a 64-instance
# sigma on top, we keep the limits at 0.67 and 1.5.
def metastable_deck(cell: str, netlist: Path, models: list[str], devices: list[Device]) -> str:
    lines = [f"* {cell} metastable point at {CORNER}, mismatch off", *models, ".param MC_MM_SWITCH=0",
             f'.include "{netlist}"', f".temp {TEMP_C}", instance_line(cell),
             f"vpwr vpwr 0 {VDD}", f"vrelease release 0 {VDD}", f"vtie x1.{STORAGE[0]} x1.{STORAGE[1]} 0",
             ".control", "op", f"print v(x1.{STORAGE[0]}) v(x1.{STORAGE[1]})"]
    for device in devices:
        lines.append("print " + " ".join(spice_path(device, parameter) for parameter in ("gm", "gds", "gmbs")))
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def run(text: str, folder: Path, kit: Path) -> str:
    """One ngspice session on one thread in a fresh run folder. An error, a non-zero exit or a hang raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(read_kit(kit, "spinit").rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice did not finish in {TIMEOUT_S} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise CheckError(f"{'; '.join(errors[:3]) or f'ngspice exited {done.returncode}'}; see {folder / 'run.log'}")
    return done.stdout


def printed(text: str) -> dict[str, float]:
    """Every 'name = value' line that ngspice printed. A value that is no finite number raises."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match is None:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise CheckError(f"ngspice printed {match[1]} = {match[2]}")
        found[match[1].lower()] = value
    return found


def operating_points(values: dict[str, float], devices: list[Device]) -> dict[str, Point]:
    points = {}
    for device in devices:
        try:
            points[device.name] = Point(*(abs(values[spice_path(device, parameter)]) for parameter in ("gm", "gds", "gmbs")))
        except KeyError as error:
            raise CheckError(f"ngspice printed no {error.args[0]}") from None
    return points


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    parser.add_argument("--cell", choices=sorted(CELLS), default="efmir_latch_x1")
    parser.add_argument("--results", type=Path, help="resolution.json to check (default: build/lib/resolution.json)")
    arguments = parser.parse_args()
    root, cell = arguments.root.resolve(), arguments.cell
    results = arguments.results or root / "build" / "lib" / "resolution.json"

    try:
        netlist = root / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise CheckError(f"{netlist} is missing")
        devices = read_devices(netlist.read_text(), cell)
        kit = kit_folder()
        factor = mismatch_factor(kit, PROCESS)
        constants = {kind: matching(kit, kind) * factor for kind in {device.kind for device in devices}}
        selected = terms(devices)

        # Metastable point
        folder = root / "build" / "checks" / "offset_sigma" / cell
        values = printed(run(metastable_deck(cell, netlist, model_lines(kit, PROCESS), devices), folder, kit))
        level = values.get(f"v(x1.{STORAGE[0]})")
        if level is None or not 0.1 * VDD < level < 0.9 * VDD:
            raise CheckError(f"the tied storage nodes sit at {level} V, which is no metastable point")
        points = operating_points(values, devices)
    except CheckError as error:
        print(f"{cell}: {error}", file=sys.stderr)
        return 1

    print(f"{cell} at {CORNER}, metastable point: inputs released, both storage nodes at {level:.3f} V")
    print(f"{'device':8} {'kind':10} {'W/L um':>10} {'node':>10} {'gate':>8} {'sigma Vth':>10} {'gm':>9} "
          f"{'gm seen':>9} {'share':>6} {'current':>9}")
    contributions = []
    for term in selected:
        device = term.device
        sigma = vth_sigma(device.kind, device.width, device.length, constants[device.kind], device.mult)
        seen = effective_gm(term, points)
        contributions.append(term.share * seen * sigma)
        node = next((net for net in device.channel() if net in STORAGE), None) or \
            next(net for net in device.channel() if net in term.partner.channel())
        print(f"{device.name:8} {device.kind:10} {device.width:>5.2f}/{device.length:<4.2f} {node:>10} {device.gate:>8} "
              f"{sigma * 1e3:>7.1f} mV {points[device.name].gm * 1e6:>6.1f} uS {seen * 1e6:>6.1f} uS "
              f"{term.share:>6.2f} {contributions[-1] * 1e6:>6.3f} uA")
    hand = hand_sigma(contributions) * 1e6

    try:
        measured = read_result(results, cell, CORNER, "sigma_ua")
        count = instances(results, cell, CORNER)
    except CheckError as error:
        print(f"hand sigma {hand:.3f} uA; {error}", file=sys.stderr)
        return 1
    ratio = hand / measured
    verdict = "agrees" if agrees(ratio) else "DIFFERS"
    print(f"offset sigma: hand {hand:.3f} uA, measured {measured:.3f} uA over {count} instances, "
          f"ratio {ratio:.3f} (limits {LOW} to {HIGH}), {verdict}")
    return 0 if agrees(ratio) else 1


if __name__ == "__main__":
    sys.exit(main())
