"""Cell build: schematic netlist, Magic layout and sign-off."""

import os
import re
import shlex
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import click

from efmir.cells import CELLS, Cell

SIGNOFF_CONFIG = "signoff/efmir.toml"
SIGNOFF_CHECKS = "drc,abutment,lvs,pex,lef,original"
SCHEMATIC_TIMEOUT = 120
LAYOUT_TIMEOUT = 900
TAIL_LINES = 40

# File times come from the kernel's coarse clock, which can lag time.time() by a tick.
CLOCK_SLACK = 1.0


class BuildError(click.ClickException):
    pass


def project_root(given: Path | None = None) -> Path:
    """The folder that holds the efmir pyproject.toml."""
    if given is not None:
        root = Path(given).resolve()
        if not (root / "pyproject.toml").is_file():
            raise BuildError(f"{root} holds no pyproject.toml, so it is not the project root")
        return root
    here = Path.cwd().resolve()
    for folder in (here, *here.parents, Path(__file__).resolve().parent.parent):
        if is_project(folder):
            return folder
    raise BuildError("cannot find the project root (a folder whose pyproject.toml names efmir); set EFMIR_ROOT")


def is_project(folder: Path) -> bool:
    try:
        with open(folder / "pyproject.toml", "rb") as file:
            return tomllib.load(file).get("project", {}).get("name") == "efmir"
    except (OSError, tomllib.TOMLDecodeError):
        return False


def find_tools(names) -> dict[str, str]:
    found = {name: shutil.which(name) for name in names}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise BuildError(f"not found on PATH: {', '.join(missing)}")
    return found


def kit_file(relative: str) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BuildError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / relative
    if not path.is_file():
        raise BuildError(f"{path} is missing")
    return path


def announce(cell: Cell, step: str, command: list[str]) -> float:
    click.echo(f"[{cell.full_name}] {step}: {shlex.join(command)}")
    return time.monotonic()


def finish(cell: Cell, step: str, started: float) -> None:
    click.echo(f"[{cell.full_name}] {step} took {time.monotonic() - started:.1f} s")


def tail(text: str) -> str:
    return "\n".join(text.splitlines()[-TAIL_LINES:])


def run_captured(command: list[str], root: Path, timeout: float, step: str) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else error.stdout or ""
        raise BuildError(f"{step} did not finish in {timeout} s\n{tail(output)}") from None


def stale(path: Path, started: float) -> bool:
    return not path.is_file() or path.stat().st_mtime < started - CLOCK_SLACK


def built_views(cell: Cell, root: Path) -> dict[str, Path]:
    return {
        "schematic": root / "build" / "schematic" / f"{cell.full_name}.spice",
        "gds": root / "build" / "gds" / f"{cell.full_name}.gds",
        "lef": root / "build" / "lef" / f"{cell.full_name}.lef",
    }


def schematic(cell: Cell, root: Path, xschem: str) -> None:
    source = cell.folder / f"{cell.full_name}.sch"
    netlist = built_views(cell, root)["schematic"]
    if not (root / source).is_file():
        raise BuildError(f"{source} is missing")

    # Without a ~/.xschem folder some batch runs exit 1 and write no netlist.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.unlink(missing_ok=True)

    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit_file("libs.tech/xschem/xschemrc")),
               "-o", "build/schematic", "--tcl", "set top_is_subckt 1; set undo_type memory", str(source)]
    started = announce(cell, "schematic", command)
    result = run_captured(command, root, SCHEMATIC_TIMEOUT, "xschem")
    if result.returncode != 0:
        raise BuildError(f"xschem exited {result.returncode}\n{tail(result.stdout)}")
    if not netlist.is_file():
        raise BuildError(f"xschem wrote no {netlist.relative_to(root)}\n{tail(result.stdout)}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell.full_name)}\b", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
        raise BuildError(f"{netlist.relative_to(root)} holds no .subckt {cell.full_name}")
    finish(cell, "schematic", started)


def layout(cell: Cell, root: Path, magic: str) -> None:
    source = cell.folder / f"{cell.full_name}.tcl"
    outputs = [built_views(cell, root)[kind] for kind in ("gds", "lef")]
    if not (root / source).is_file():
        raise BuildError(f"{source} is missing")
    for output in outputs:
        output.parent.mkdir(parents=True, exist_ok=True)

    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit_file("libs.tech/magic/sky130A.magicrc")), str(source)]
    started = announce(cell, "layout", command)
    wall_start = time.time()
    result = run_captured(command, root, LAYOUT_TIMEOUT, "magic")

    # Magic exits 0 after a Tcl error, so only fresh output files count.
    missing = [str(output.relative_to(root)) for output in outputs if stale(output, wall_start)]
    if missing or result.returncode != 0:
        problem = f"not written: {', '.join(missing)}" if missing else f"magic exited {result.returncode}"
        raise BuildError(f"layout of {cell.full_name} failed ({problem})\n{tail(result.stdout)}")
    finish(cell, "layout", started)


def signoff(cells: list[Cell], root: Path, tool: str) -> int:
    """Run signoff's extraction and checks with their output untouched, and return the first non-zero status.

    signoff run judges every cell that the configuration names, so it runs once for the whole list.
    """
    names = [cell.full_name for cell in cells]
    first_failure = 0
    for step, command in (
        ("extract", [tool, "extract", SIGNOFF_CONFIG, *names]),
        ("sign-off", [tool, "run", SIGNOFF_CONFIG, "--only", SIGNOFF_CHECKS]),
    ):
        click.echo(f"[{' '.join(names)}] {step}: {shlex.join(command)}")
        started = time.monotonic()
        status = subprocess.run(command, cwd=root).returncode
        click.echo(f"[{' '.join(names)}] {step} took {time.monotonic() - started:.1f} s")
        first_failure = first_failure or status
    return first_failure


def out_of_date(cell: Cell, root: Path) -> bool:
    """True when the cell's netlist, GDS or LEF is missing or older than a source it is made from."""
    outputs = list(built_views(cell, root).values())
    if not all(output.is_file() for output in outputs):
        return True
    # the cell's own folder and the shared floorplans and template beside it
    sources = [*(root / cell.folder).iterdir(), *(root / "cells").glob("*.tcl")]
    newest = max(source.stat().st_mtime for source in sources if source.is_file())
    return min(output.stat().st_mtime for output in outputs) < newest


def build(cells: list[Cell], root: Path, with_signoff: bool = True) -> int:
    """Build every cell in turn, then sign them off together. Returns signoff's first non-zero status, or 0."""
    tools = find_tools(["xschem", "magic", *(["signoff"] if with_signoff else [])])
    chosen = list(cells)

    # signoff judges every cell of its configuration, so the others must be built too
    if with_signoff:
        for cell in CELLS:
            if cell not in chosen and out_of_date(cell, root):
                click.echo(f"[{cell.full_name}] also built: {SIGNOFF_CONFIG} names it and its views are missing or out of date")
                chosen.append(cell)

    for cell in chosen:
        schematic(cell, root, tools["xschem"])
        layout(cell, root, tools["magic"])
    if not with_signoff:
        return 0
    return signoff(chosen, root, tools["signoff"])
