"""Extracted capacitors, devices and diffusion of a cell against their mirror image."""

import re
from collections import defaultdict
from dataclasses import dataclass
from decimal import Decimal

from efmir.storage_cap import Circuit, Device, NetlistError, parse_value

UNITS = {"capacitance": "fF", "area": "um2", "perimeter": "um"}
KINDS = (*UNITS, "device")

GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
DIFFUSION = {"area": ("ad", "as"), "perimeter": ("pd", "ps")}

TRANSISTOR = re.compile(r"sky130_fd_pr__\w*[np]fet\w*", re.IGNORECASE)


@dataclass(frozen=True)
class Transistor:
    device: Device
    model: str
    terminals: tuple[str, str, str, str]
    geometry: dict[str, Decimal]
    settings: tuple


@dataclass(frozen=True)
class Difference:
    """One figure against its image, the larger side first."""
    kind: str
    model: str
    nets: tuple[str, ...]
    image: tuple[str, ...]
    values: tuple[Decimal, Decimal]

    @property
    def size(self) -> Decimal:
        return self.values[0] - self.values[1]

    @property
    def unit(self) -> str:
        return UNITS[self.kind]


@dataclass(frozen=True)
class DeviceMatch:
    device: Device
    wanted: tuple[str, str, str, str]
    mirror: Device | None


@dataclass
class MirrorCheck:
    cell: str
    differences: list[Difference]
    devices: list[DeviceMatch]

    @property
    def unmatched(self) -> list[DeviceMatch]:
        return [match for match in self.devices if match.mirror is None]

    def of_kind(self, kind: str) -> list[Difference]:
        return [difference for difference in self.differences if difference.kind == kind]

    def largest(self, count: int) -> dict[str, list]:
        """The first count differences of each kind that are not zero, and the first count devices with no mirror."""
        found = {kind: [difference for difference in self.of_kind(kind) if difference.size][:count] for kind in UNITS}
        found["device"] = self.unmatched[:count]
        return found

    def figures(self) -> dict[str, Decimal | int]:
        """The largest difference of each kind in its own unit, and the number of devices with no mirror."""
        found = {kind: max((difference.size for difference in self.of_kind(kind)), default=Decimal(0)) for kind in UNITS}
        found["device"] = len(self.unmatched)
        return found


def natural(name: str):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


def net_map(circuit: Circuit, mirrored) -> dict[str, str]:
    if not mirrored:
        raise NetlistError("the cell has no map of mirrored nets")
    image = {}
    for pair in mirrored:
        first, second = (net.lower() for net in pair)
        if first == second:
            raise NetlistError(f"the map pairs {pair[0]} with itself")
        for net, other in ((first, second), (second, first)):
            if net in image:
                raise NetlistError(f"the map names {net} twice")
            if net not in circuit.nodes:
                raise NetlistError(f"net {net} of the map is on no element of .subckt {circuit.name}")
            image[net] = other
    return image


def geometry_value(key: str, text: str) -> Decimal:
    # Magic writes sky130 geometry in um and um2 with no scale, so a suffix
    # such as 0.5u would be off by 1e6 and is refused
    if text and text[-1].isalpha():
        raise NetlistError(f"{key}={text} has a scale suffix, but geometry is read in um")
    value = parse_value(text)
    if value < 0 or (value == 0 and key in ("w", "l")):
        raise NetlistError(f"{key}={text} is out of range")
    return value


def transistor(device: Device) -> Transistor:
    try:
        if device.name[0].lower() not in "xm" or not TRANSISTOR.fullmatch(device.model) or len(device.nodes) != 4:
            raise NetlistError("only four-terminal sky130 MOS devices can be compared with their mirror")
        keys = [key for key, _ in device.parameters]
        if len(set(keys)) != len(keys):
            raise NetlistError("a parameter is given twice")
        parameters = dict(device.parameters)
        missing = [key for key in GEOMETRY if key not in parameters]
        if missing:
            raise NetlistError(f"no {', '.join(key + '=' for key in missing)}")
        geometry = {key: geometry_value(key, parameters[key]) for key in GEOMETRY}
    except NetlistError as error:
        raise NetlistError(f"line {device.line}: {device.name}: {error}") from None

    # Any other parameter (m, nf, sa) must also agree between a device and its mirror
    settings = []
    for key, text in sorted(parameters.items()):
        if key not in GEOMETRY:
            try:
                settings.append((key, parse_value(text)))
            except NetlistError:
                settings.append((key, text.lower()))
    terminals = tuple(node.lower() for node in device.nodes)
    return Transistor(device, device.model.lower(), terminals, geometry, tuple(settings))


def compare_sides(kind: str, model: str, totals: dict, reflect, spellings: dict) -> list[Difference]:
    spell = lambda nets: tuple(spellings.get(net, net) for net in nets)
    found, seen = [], set()
    for key in sorted(totals):
        image = reflect(key)
        if image == key or key in seen:
            continue
        seen.update((key, image))
        sides = sorted(((key, totals[key]), (image, totals.get(image, Decimal(0)))), key=lambda side: (-side[1], side[0]))
        (heavy, heavy_value), (light, light_value) = sides
        found.append(Difference(kind, model, spell(heavy), spell(light), (heavy_value, light_value)))
    return found


def capacitance_differences(circuit: Circuit, image: dict, spellings: dict, still: tuple[str, ...] = ()) -> list[Difference]:
    # Nets that hold still through the race (the rails) act as one, so a
    # node's coupling is compared with its image's over their sum
    held = {net.lower() for net in still}
    joined = "+".join(spellings.get(net.lower(), net) for net in still)
    totals = defaultdict(Decimal)
    for capacitor in circuit.capacitors:
        nodes = [joined if node in held else node for node in capacitor.nodes]
        if nodes[0] == nodes[1]:
            continue
        totals[tuple(sorted(nodes))] += capacitor.farads.scaleb(15)
    reflect = lambda pair: tuple(sorted(image.get(net, net) for net in pair))
    return compare_sides("capacitance", "", totals, reflect, spellings)


def diffusion_differences(transistors: list[Transistor], image: dict, spellings: dict) -> list[Difference]:
    totals = defaultdict(lambda: defaultdict(Decimal))
    for device in transistors:
        drain, _, source, _ = device.terminals
        for kind, (on_drain, on_source) in DIFFUSION.items():
            totals[kind, device.model][drain,] += device.geometry[on_drain]
            totals[kind, device.model][source,] += device.geometry[on_source]
    reflect = lambda nets: (image.get(nets[0], nets[0]),)
    found = []
    for (kind, model), by_net in sorted(totals.items()):
        found += compare_sides(kind, model, by_net, reflect, spellings)
    return found


def signature(device: Transistor, terminals) -> tuple:
    drain, gate, source, bulk = terminals
    return (device.model, device.geometry["w"], device.geometry["l"], device.settings,
            gate, bulk, tuple(sorted((drain, source))))


def match_devices(transistors: list[Transistor], image: dict, spellings: dict) -> list[DeviceMatch]:
    groups = defaultdict(list)
    for device in transistors:
        groups[signature(device, device.terminals)].append(device)

    matches = []
    for key, members in groups.items():
        members.sort(key=lambda device: natural(device.device.name))
        wanted = [tuple(image.get(net, net) for net in device.terminals) for device in members]
        mirror_key = signature(members[0], wanted[0])
        # A device whose image has its own signature (the equaliser between
        # left and right) is its own mirror
        partners = members if mirror_key == key else sorted(groups.get(mirror_key, []), key=lambda device: natural(device.device.name))
        for index, device in enumerate(members):
            mirror = partners[index].device if index < len(partners) else None
            matches.append(DeviceMatch(device.device, tuple(spellings.get(net, net) for net in wanted[index]), mirror))
    matches.sort(key=lambda match: (match.mirror is not None, natural(match.device.name)))
    return matches


def check_mirror(circuit: Circuit, mirrored, still: tuple[str, ...] = ()) -> MirrorCheck:
    """Compare every capacitor, device and net's diffusion of the circuit with its image under the map of mirrored nets.
    The capacitors of the still nets are summed as one net."""
    image = net_map(circuit, mirrored)
    for net in still:
        if net.lower() in image:
            raise NetlistError(f"net {net} is in the map, so it cannot hold still")
        if net.lower() not in circuit.nodes:
            raise NetlistError(f"still net {net} is on no element of .subckt {circuit.name}")
    spellings = dict(circuit.spellings)
    for pair in mirrored:
        spellings.update((net.lower(), net) for net in pair)

    transistors = [transistor(device) for device in circuit.devices]
    differences = (capacitance_differences(circuit, image, spellings, still)
                   + diffusion_differences(transistors, image, spellings))
    differences.sort(key=lambda difference: (-difference.size, KINDS.index(difference.kind), difference.model, difference.nets))
    return MirrorCheck(circuit.name, differences, match_devices(transistors, image, spellings))
