"""Process, voltage and temperature corners of the specification."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/efmir.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path: Path) -> list[Corner]:
    """The [[corner]] tables of a specification file, in its order."""
    try:
        with open(path, "rb") as file:
            tables = tomllib.load(file).get("corner", [])
    except OSError as error:
        raise CornerError(f"cannot read {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"cannot read {path}: {error}") from None

    corners = []
    for number, table in enumerate(tables, start=1):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {number} needs name, process, vdd and temp ({error})") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process '{corner.process}', not one of {', '.join(PROCESSES)}")
        if not 0 < corner.vdd < 5:
            raise CornerError(f"{path}: corner {corner.name} has vdd {corner.vdd} V")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def select(corners: list[Corner], names) -> list[Corner]:
    if not names:
        return list(corners)
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)}. Known corners: {', '.join(known)}")
    return [known[name] for name in names]
