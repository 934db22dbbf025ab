"""Wiring capacitance of the storage nodes in an extracted cell netlist."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

LIMIT_FF = Decimal("0.05")

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}

# A trailing F after a number is femto, as in SPICE, so 3e-16F reads as 3e-31 F.
# Anything else after the scale is refused rather than ignored.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)

# A quoted or braced expression is one word, spaces and all, as xschem writes
# ad='int((nf+1)/2) * W/nf * 0.29' on every device of a schematic netlist
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^{}]*\}|[^\s'"{}])+""")

NODE_COUNTS = {
    "b": 2, "c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "w": 2,
    "j": 3, "q": 3, "z": 3,
    "e": 4, "g": 4, "m": 4, "s": 4, "t": 4,
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple[str, str]
    farads: Decimal
    line: int


@dataclass(frozen=True)
class Device:
    """Any element other than a capacitor, with its nodes as written.

    The model is the subcircuit name of an X instance or the model of an M
    device, and empty for the rest. Parameters are kept as text, in order.
    """
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: tuple[tuple[str, str], ...]
    line: int


@dataclass
class Circuit:
    name: str
    capacitors: list[Capacitor] = field(default_factory=list)
    nodes: set[str] = field(default_factory=set)
    devices: list[Device] = field(default_factory=list)

    # First spelling of each node, by its lower-case name
    spellings: dict[str, str] = field(default_factory=dict)

    def add_nodes(self, nodes):
        for node in nodes:
            self.nodes.add(node.lower())
            self.spellings.setdefault(node.lower(), node)


@dataclass
class Netlist:
    source: str
    circuits: dict[str, Circuit]

    def circuit(self, name: str | None = None) -> Circuit:
        """The named subcircuit, or with no name the only one the file holds."""
        if name is not None:
            try:
                return self.circuits[name.lower()]
            except KeyError:
                raise NetlistError(f"{self.source} holds no .subckt {name}") from None
        top = self.circuits[""]
        subcircuits = [circuit for key, circuit in self.circuits.items() if key]
        if not subcircuits:
            return top
        if len(subcircuits) == 1 and not top.nodes:
            return subcircuits[0]
        raise NetlistError(f"{self.source} holds more than one circuit, so one must be named")


@dataclass(frozen=True)
class PairMeasurement:
    nodes: tuple[str, str]
    capacitances_ff: tuple[Decimal, Decimal]
    difference_ff: Decimal
    limit_ff: Decimal
    passed: bool


def parse_value(text: str) -> Decimal:
    """A SPICE number in base units, kept exact so that a limit compares without rounding."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise NetlistError(f"cannot read the value '{text}'")
    number, scale = match.groups()
    return Decimal(number).scaleb(SCALES[scale.lower()] if scale else 0)


def statements(text: str):
    """Yield (line number, statement) with comments dropped and continuations joined."""
    number, words = None, None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if words is None:
                raise NetlistError(f"line {index}: continuation with no statement before it")
            words += " " + line[1:]
            continue
        if words is not None:
            yield number, words
        number, words = index, line
    if words is not None:
        yield number, words


def split_words(statement: str) -> list[str]:
    text = re.sub(r"\s*=\s*", "=", statement)
    if text.count("'") % 2 or text.count('"') % 2 or text.count("{") != text.count("}"):
        raise NetlistError("a quote or brace is never closed")
    words = WORD.findall(text)
    if re.sub(r"\s+", "", "".join(words)) != re.sub(r"\s+", "", text):
        raise NetlistError("a quote or brace is out of place")
    return words


def parse_capacitor(name: str, fields: list[str], number: int) -> Capacitor:
    if len(fields) < 3:
        raise NetlistError("a capacitor needs two nodes and a value")
    first, second, value, *parameters = fields
    for parameter in parameters:
        key, equals, setting = parameter.partition("=")
        if not (key and equals and setting):
            raise NetlistError(f"'{parameter}' is not a key=value parameter")
    if first.lower() == second.lower():
        raise NetlistError(f"both terminals are on node {first}")
    return Capacitor(name, (first.lower(), second.lower()), parse_value(value), number)


def element_nodes(name: str, fields: list[str]) -> list[str]:
    letter = name[0].lower()
    if letter == "x":
        positional = [word for word in fields if "=" not in word]
        if len(positional) < 2:
            raise NetlistError("a subcircuit instance needs nodes and a subcircuit name")
        return positional[:-1]
    if letter == "k":
        return []
    if letter not in NODE_COUNTS:
        raise NetlistError(f"unknown element type '{name[0]}'")
    count = NODE_COUNTS[letter]
    if len(fields) < count:
        raise NetlistError(f"{name} needs {count} nodes")
    return fields[:count]


def parse_device(name: str, fields: list[str], nodes: list[str], number: int) -> Device:
    positional = [word for word in fields if "=" not in word]
    letter = name[0].lower()
    model = ""
    if letter == "x":
        model = positional[-1]
    elif letter == "m" and len(positional) > 4:
        model = positional[4]
    parameters = tuple((key.lower(), setting) for key, _, setting in
                       (word.partition("=") for word in fields if "=" in word))
    return Device(name, tuple(nodes), model, parameters, number)


def parse_netlist(text: str, source: str = "netlist") -> Netlist:
    """Read every element of a netlist and keep its capacitors, its other elements and the nodes of all of them.

    The text is read as an included netlist, so its first line is a statement and not a title.
    """
    circuits = {"": Circuit("")}
    current = circuits[""]
    in_control = False
    for number, statement in statements(text):
        try:
            keyword = statement.split()[0].lower()
            if in_control or keyword.startswith("."):
                words = re.sub(r"\s*=\s*", "=", statement).split()
            else:
                words = split_words(statement)
            if in_control:
                in_control = keyword != ".endc"
            elif keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword == ".subckt":
                if current.name:
                    raise NetlistError(f".subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise NetlistError(".subckt with no name")
                key = words[1].lower()
                if key in circuits:
                    raise NetlistError(f".subckt {words[1]} is defined twice")
                current = circuits[key] = Circuit(words[1])
            elif keyword == ".ends":
                if not current.name:
                    raise NetlistError(".ends outside a .subckt")
                current = circuits[""]
            elif keyword.startswith("."):
                continue
            else:
                name, fields = words[0], words[1:]
                if keyword[0] == "c":
                    capacitor = parse_capacitor(name, fields, number)
                    current.capacitors.append(capacitor)
                    current.add_nodes(fields[:2])
                else:
                    nodes = element_nodes(name, fields)
                    current.devices.append(parse_device(name, fields, nodes, number))
                    current.add_nodes(nodes)
        except NetlistError as error:
            raise NetlistError(f"{source}, line {number}: {error}: {statement}") from None
    if current.name:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return Netlist(source, circuits)


def read_netlist(path: Path) -> Netlist:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    return parse_netlist(text, str(path))


def node_capacitance(circuit: Circuit, node: str) -> Decimal:
    """Total capacitance in fF of every capacitor on the node.

    A node that no element touches is refused, because a misspelt net would otherwise read as 0 fF.
    """
    key = node.lower()
    if key not in circuit.nodes:
        label = f".subckt {circuit.name}" if circuit.name else "the netlist"
        raise NetlistError(f"node {node} is on no element of {label}")
    total = sum((capacitor.farads for capacitor in circuit.capacitors if key in capacitor.nodes), Decimal(0))
    return total.scaleb(15)


def measure_pair(circuit: Circuit, nodes: tuple[str, str] = ("left", "right"), limit_ff=LIMIT_FF) -> PairMeasurement:
    limit = Decimal(str(limit_ff))
    first, second = (node_capacitance(circuit, node) for node in nodes)
    difference = abs(first - second)
    return PairMeasurement(tuple(nodes), (first, second), difference, limit, difference < limit)
