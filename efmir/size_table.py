"""A cell's size table: its sizing variables, and the write-back of sizes into the table and the xschem schematic."""

import re
import tomllib
from dataclasses import dataclass, replace
from decimal import ROUND_HALF_EVEN, Decimal
from pathlib import Path

GRID_UM = Decimal("0.05")


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    """One table entry: the devices that share it, and W and L with their bounds, in um."""

    name: str
    devices: tuple[str, ...]
    w: Decimal
    l: Decimal
    w_range: tuple[Decimal, Decimal]
    l_range: tuple[Decimal, Decimal]

    def size(self, key: str) -> Decimal:
        return self.w if key == "w" else self.l

    def bounds(self, key: str) -> tuple[Decimal, Decimal]:
        return self.w_range if key == "w" else self.l_range


@dataclass(frozen=True)
class Variable:
    """A W or an L that may move: an entry whose range for it holds more than one grid point."""

    entry: str
    key: str
    lower: Decimal
    upper: Decimal

    @property
    def steps(self) -> int:
        return int((self.upper - self.lower) / GRID_UM)


def on_grid(value: Decimal) -> bool:
    return value % GRID_UM == 0


def read_table(path: Path) -> list[Entry]:
    """Every entry of a size table, in its order. Each needs devices, w, l, w_range and l_range on the grid,
    with w and l inside their ranges, and no device may be in two entries."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file, parse_float=Decimal)
    except OSError as error:
        raise SizeError(f"cannot read the size table {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"the size table {path} is garbled: {error}") from None

    entries, seen = [], set()
    for name, fields in table.items():
        where = f"{path} [{name}]"
        if not isinstance(fields, dict):
            raise SizeError(f"{where} is not a table")
        unknown = set(fields) - {"devices", "w", "l", "w_range", "l_range"}
        if unknown:
            raise SizeError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
        devices = fields.get("devices")
        if not isinstance(devices, list) or not devices or not all(isinstance(device, str) for device in devices):
            raise SizeError(f"{where} needs devices, a list of device names")
        doubled = seen & set(devices)
        if doubled:
            raise SizeError(f"{where}: {', '.join(sorted(doubled))} is in two entries")
        seen |= set(devices)
        sizes = {}
        for key in ("w", "l"):
            value, bounds = fields.get(key), fields.get(f"{key}_range")
            if not isinstance(value, Decimal):
                raise SizeError(f"{where} needs {key}, a number in um")
            if not (isinstance(bounds, list) and len(bounds) == 2 and all(isinstance(bound, Decimal) for bound in bounds)):
                raise SizeError(f"{where} needs {key}_range, two numbers in um")
            lower, upper = bounds
            if not all(on_grid(number) for number in (value, lower, upper)):
                raise SizeError(f"{where}: {key} and {key}_range must lie on the {GRID_UM} um grid")
            if not lower <= value <= upper:
                raise SizeError(f"{where}: {key} = {value} lies outside {key}_range [{lower}, {upper}]")
            sizes[key] = (value, (lower, upper))
        entries.append(Entry(name, tuple(devices), sizes["w"][0], sizes["l"][0], sizes["w"][1], sizes["l"][1]))
    if not entries:
        raise SizeError(f"{path} has no entry")
    return entries


def variables(entries: list[Entry]) -> list[Variable]:
    found = []
    for entry in entries:
        for key in ("w", "l"):
            lower, upper = entry.bounds(key)
            if upper > lower:
                found.append(Variable(entry.name, key, lower, upper))
    return found


def position(entries: list[Entry], chosen: list[Variable]) -> list[float]:
    """The table's sizes as a point of the search, one coordinate a variable."""
    by_name = {entry.name: entry for entry in entries}
    return [float(by_name[variable.entry].size(variable.key)) for variable in chosen]


def snap(point, chosen: list[Variable]) -> tuple[Decimal, ...]:
    """The nearest grid sizes inside the bounds."""
    if len(point) != len(chosen):
        raise SizeError(f"a point of {len(point)} coordinates for {len(chosen)} variables")
    snapped = []
    for value, variable in zip(point, chosen):
        steps = (Decimal(repr(float(value))) / GRID_UM).quantize(Decimal(1), rounding=ROUND_HALF_EVEN)
        snapped.append(min(max(steps * GRID_UM, variable.lower), variable.upper).quantize(GRID_UM))
    return tuple(snapped)


def apply(entries: list[Entry], chosen: list[Variable], sizes: tuple[Decimal, ...]) -> list[Entry]:
    """The table with the variables set to sizes, which must be on the grid and inside their bounds."""
    changed = {entry.name: entry for entry in entries}
    for variable, size in zip(chosen, sizes, strict=True):
        if not (on_grid(size) and variable.lower <= size <= variable.upper):
            raise SizeError(f"{variable.entry}.{variable.key} = {size} is off the grid or outside its bounds")
        changed[variable.entry] = replace(changed[variable.entry], **{variable.key: size})
    return [changed[entry.name] for entry in entries]


def text(value: Decimal) -> str:
    return f"{value:.2f}"


def write_table(path: Path, entries: list[Entry]) -> None:
    """Rewrite the w and l lines of each entry in place, so that comments and order stay."""
    lines = Path(path).read_text().splitlines(keepends=True)
    by_name = {entry.name: entry for entry in entries}
    section, written = None, set()
    for index, line in enumerate(lines):
        header = re.match(r"^\s*\[([A-Za-z0-9_]+)\]\s*$", line)
        if header:
            section = header[1]
            continue
        setting = re.match(r"^(\s*)(w|l)(\s*=\s*)[0-9.]+(\s*(#.*)?)$", line.rstrip("\n"))
        if setting and section in by_name:
            indent, key, equals, rest = setting[1], setting[2], setting[3], setting[4]
            lines[index] = f"{indent}{key}{equals}{text(by_name[section].size(key))}{rest}\n"
            written.add((section, key))
    missing = [f"{entry.name}.{key}" for entry in entries for key in ("w", "l") if (entry.name, key) not in written]
    if missing:
        raise SizeError(f"{path} has no line for {', '.join(missing)}")
    Path(path).write_text("".join(lines))


DEVICE = re.compile(r"\{name=(\w+)\n(.*?)\}", re.DOTALL)


def schematic_sizes(path: Path) -> dict[str, tuple[Decimal, Decimal]]:
    """W and L of every named device of an xschem schematic."""
    found = {}
    for match in DEVICE.finditer(Path(path).read_text()):
        fields = dict(re.findall(r"^(W|L)=([0-9.]+)\s*$", match[2], re.MULTILINE))
        if set(fields) == {"W", "L"}:
            found[match[1]] = (Decimal(fields["W"]), Decimal(fields["L"]))
    return found


def write_schematic(path: Path, entries: list[Entry]) -> None:
    """Set W and L of every device in the table in the schematic. A device the schematic lacks is an error."""
    source = Path(path).read_text()
    sizes = {device: entry for entry in entries for device in entry.devices}
    seen = set()

    def sized(match):
        name = match[1]
        if name not in sizes:
            return match[0]
        seen.add(name)
        body = match[2]
        for key, value in (("W", sizes[name].w), ("L", sizes[name].l)):
            body, count = re.subn(rf"^{key}=[0-9.]+\s*$", f"{key}={value.normalize():f}", body, flags=re.MULTILINE)
            if count != 1:
                raise SizeError(f"{path}: device {name} has {count} {key}= lines")
        return f"{{name={name}\n{body}}}"

    written = DEVICE.sub(sized, source)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizeError(f"{path} has no device {', '.join(missing)}")
    Path(path).write_text(written)
