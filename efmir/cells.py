"""Cell registry."""

from dataclasses import dataclass, field
from pathlib import Path


# Output loads of the timing tables, in pF, over the range of the hs x1 templates
LOADS_PF = (0.0005, 0.005, 0.02, 0.06, 0.16)


class UnknownCell(LookupError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    full_name: str
    ports: tuple[str, ...]
    storage_nodes: tuple[str, str]
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()

    # Liberty state: the latch group's attributes and each output's function of IQ and IQN
    state: dict[str, str] = field(default_factory=dict, compare=False)
    functions: dict[str, str] = field(default_factory=dict, compare=False)

    # Input vectors that the characteriser walks through, one input edge at a
    # time; the input states in which the storage pair can hold either value;
    # and the steps whose outcome is set by mismatch, which give no arc
    sequence: tuple[dict[str, int], ...] = field(default=(), compare=False)
    bistable: tuple[dict[str, int], ...] = field(default=(), compare=False)
    races: tuple[tuple[dict[str, int], dict[str, int]], ...] = field(default=(), compare=False)

    # Short sequences that the characteriser runs in copies of their own, each
    # from the DC state of its first vector
    still_runs: tuple[tuple[dict[str, int], ...], ...] = field(default=(), compare=False)

    # Low pulses from the first bistable state: the storage node that starts
    # high, which the pulse must bring low
    pulses: dict[str, str] = field(default_factory=dict, compare=False)

    # Latch types: the input levels that hold the reset, all of which switch
    # together to start the race, and the storage node whose inverter drives Q
    reset: dict[str, int] = field(default_factory=dict, compare=False)
    q_from: str = ""

    # Mirror image of each net under the cell's own symmetry, by pairs; a net
    # in no pair (EN, the rails) is its own image
    mirrored: tuple[tuple[str, str], ...] = field(default=(), compare=False)

    # Output loads of the timing tables; the last is the Liberty max_capacitance
    loads: tuple[float, ...] = field(default=LOADS_PF, compare=False)

    @property
    def folder(self) -> Path:
        return Path("cells") / self.full_name

    @property
    def supplies(self) -> tuple[str, ...]:
        return tuple(port for port in self.ports if port not in self.inputs + self.outputs)


# EN low holds both storage nodes high, so both outputs are low. The rising
# edge of EN resolves by mismatch, which no Liberty function can state: the
# latch group only says that EN low clears both outputs and that EN high
# holds.
LATCH_X1 = Cell(
    "latch_x1", "efmir_latch_x1", ("EN", "Q", "QB", "VPWR", "VGND"), ("left", "right"),
    inputs=("EN",), outputs=("Q", "QB"),
    state={"clear": "!EN", "preset": "!EN", "clear_preset_var1": "L", "clear_preset_var2": "L"},
    functions={"Q": "IQ", "QB": "IQN"},
    sequence=({"EN": 0}, {"EN": 1}, {"EN": 0}),
    bistable=({"EN": 1},),
    races=(({"EN": 0}, {"EN": 1}),),
    reset={"EN": 0},
    q_from="left",
    mirrored=(("left", "right"), ("tail_left", "tail_right"), ("Q", "QB")),
)

# The sequence never moves both inputs at once, so no step is a race. It
# sets, resets and holds, and releases each input alone from the reset state.
NANDSR_X1 = Cell(
    "nandsr_x1", "efmir_nandsr_x1", ("S_N", "R_N", "Q", "QN", "VPWR", "VGND"), ("left", "right"),
    inputs=("S_N", "R_N"), outputs=("Q", "QN"),
    state={"clear": "!R_N", "preset": "!S_N", "clear_preset_var1": "L", "clear_preset_var2": "L"},
    functions={"Q": "IQ", "QN": "IQN"},
    sequence=(
        {"S_N": 1, "R_N": 0},
        {"S_N": 1, "R_N": 1},
        {"S_N": 0, "R_N": 1},
        {"S_N": 1, "R_N": 1},
        {"S_N": 1, "R_N": 0},
        {"S_N": 0, "R_N": 0},
        {"S_N": 1, "R_N": 0},
        {"S_N": 0, "R_N": 0},
        {"S_N": 0, "R_N": 1},
    ),
    bistable=({"S_N": 1, "R_N": 1},),
    pulses={"S_N": "right", "R_N": "left"},
    reset={"S_N": 0, "R_N": 0},
    q_from="right",
    mirrored=(("left", "right"), ("mid_left", "mid_right"), ("S_N", "R_N"), ("Q", "QN")),
)

# Swap or pass: C low passes A to YA and B to YB, C high crosses them. The
# two data paths are matched; C is the asymmetric input. No state, so no
# latch group. In a chain the challenge stands while the launch edge comes,
# and an inner node of the C path keeps what that order leaves on it for
# microseconds, which the main sequence never does. So each C edge with one
# data input high is also taken in a short run from C's DC level with that
# input rising first.
ARBSTAGE_X1 = Cell(
    "arbstage_x1", "efmir_arbstage_x1", ("A", "B", "C", "YA", "YB", "VPWR", "VGND"), (),
    inputs=("A", "B", "C"), outputs=("YA", "YB"),
    functions={"YA": "(A&!C) | (B&C)", "YB": "(B&!C) | (A&C)"},
    sequence=tuple(dict(zip("ABC", levels)) for levels in (
        (0, 0, 0), (1, 0, 0), (0, 0, 0), (0, 1, 0), (0, 0, 0),
        (0, 0, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1), (0, 0, 1), (0, 1, 1),
        (0, 1, 0), (1, 1, 0), (1, 0, 0), (1, 0, 1), (1, 0, 0),
        (0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 1, 1),
    )),
    still_runs=tuple(tuple(dict(zip("ABC", levels)) for levels in run) for run in (
        ((0, 0, 1), (1, 0, 1), (1, 0, 0)),
        ((0, 0, 1), (0, 1, 1), (0, 1, 0)),
        ((0, 0, 0), (1, 0, 0), (1, 0, 1)),
        ((0, 0, 0), (0, 1, 0), (0, 1, 1)),
    )),
    # The outputs drive the next stage of a chain; the output inverters are
    # minimum size to keep the two races light.
    loads=(0.0005, 0.003, 0.01, 0.02, 0.04),
)

# Two cross-coupled NAND2, a metastability filter on each storage node and a
# two-inverter buffer behind each filter. Both inputs low reset the cell with
# Q = QN = 0. The first input to rise wins, and the other then holds it. A
# falling input starts a second race, which the other input wins at once if
# it is high: the decision is valid only while both inputs are high.
ARBITER_X1 = Cell(
    "arbiter_x1", "efmir_arbiter_x1", ("A", "B", "Q", "QN", "VPWR", "VGND"), ("left", "right"),
    inputs=("A", "B"), outputs=("Q", "QN"),
    state={"clear": "!A", "preset": "!B", "clear_preset_var1": "L", "clear_preset_var2": "L"},
    functions={"Q": "IQ", "QN": "IQN"},
    sequence=tuple(dict(zip("AB", levels)) for levels in (
        (0, 1), (1, 1), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0), (1, 0),
    )),
    bistable=({"A": 1, "B": 1},),
    pulses={"B": "left", "A": "right"},
    # A and B rising together race like a latch type released, which the
    # resolution fit needs; A rising first pulls left low and sets Q
    reset={"A": 0, "B": 0},
    q_from="left",
    mirrored=(("left", "right"), ("mid_left", "mid_right"), ("A", "B"), ("Q", "QN"),
              ("qn_filter", "q_filter"), ("qn_inner", "q_inner")),
    # The response goes to one readout flip-flop, so the tables stop at the
    # arbstage_x1 range
    loads=(0.0005, 0.003, 0.01, 0.02, 0.04),
)

CELLS = (LATCH_X1, NANDSR_X1, ARBSTAGE_X1, ARBITER_X1)



def lookup(name: str) -> Cell:
    """Find a cell by its short name (latch_x1) or its full name (efmir_latch_x1)."""
    for cell in CELLS:
        if name in (cell.name, cell.full_name):
            return cell
    known = ", ".join(f"{cell.name} ({cell.full_name})" for cell in CELLS)
    raise UnknownCell(f"unknown cell '{name}'. Known cells: {known}")
