"""Runs after `efmir build`: the balance search against the full bisection and against a 2 ps step."""

import re
import statistics
from pathlib import Path

import pytest

from efmir import puf
from efmir.cells import LATCH_X1
from efmir.corners import read_corners

ROOT = Path(__file__).parent.parent.parent
NETLIST = ROOT / "build" / "extracted" / "efmir_latch_x1.spice"
CORNERS = {corner.name: corner for corner in read_corners(ROOT / "signoff" / "efmir.limits.toml")}
SEEDS = list(range(1, 9))
STEPS = 8


def conditions(name):
    corner = CORNERS[name]
    return puf.Conditions(name, puf.kit_section("sky130A", f"{corner.process}_mm"), corner.temp, corner.vdd)


def balances(text, folder, corner):
    return [instance.balance_ua[0] for instance in puf.read_echoes(puf.run(text, folder), SEEDS, 1, corner.vdd, STEPS,
                                                                     responses=False)]


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_search_ends_within_a_step_of_the_full_bisection(name, tmp_path):
    here = conditions(name)
    searched = puf.measure(LATCH_X1, NETLIST, here, 1, SEEDS, tmp_path / "search", "search", steps=STEPS)
    bisected = puf.measure(LATCH_X1, NETLIST, here, 1, SEEDS, tmp_path / "bisection", "bisection", steps=STEPS,
                           search=False)
    for new, old in zip(searched, bisected):
        assert abs(new.balance_ua[0] - old.balance_ua[0]) <= puf.step_ua(STEPS), f"seed {new.seed}"
    assert statistics.stdev(instance.balance_ua[0] for instance in searched) > 0.5


# The whole deck again with every step bounded by 2 ps in place of 10 ps
@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_n55C_1v62"])
def test_search_holds_at_a_2ps_step(name, tmp_path):
    here = conditions(name)
    text = puf.deck(LATCH_X1, NETLIST, here, 1, SEEDS, "search", steps=STEPS)
    fine = re.sub(r"^tran (\S+) (\S+) 0 10p$", r"tran \1 \2 0 2p", text, flags=re.MULTILINE)
    assert fine.count(" 0 2p") == text.count(" 0 10p") > 0
    coarse = balances(text, tmp_path / "10ps", CORNERS[name])
    for ten, two in zip(coarse, balances(fine, tmp_path / "2ps", CORNERS[name])):
        assert abs(ten - two) <= puf.step_ua(STEPS)


# A stand-in for the cell: each storage node sits behind 20 kohm, so a balance current of I0 uA needs a 40 mV
# per uA lead of the left node's bias. The left bias moves from the early balance to the late one 0.6 ns after
# the release, so the early reads point elsewhere and the search has to step.
FAKE = """* stand-in for the balance search
.subckt efmir_latch_x1 EN Q QB VPWR VGND
vleft bias 0 pwl(0 {early} {settle}n {early} {late_at}n {late})
rleft left bias 20k
vright fixed 0 0.3
rright right fixed 20k
rq Q half 1k
rqb QB half 1k
vhalf half 0 {half}
.ends
"""


def stand_in(folder, early_ua, late_ua, half=0.9):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stand_in.spice"
    release = puf.BALANCE_RELEASE_NS
    path.write_text(FAKE.format(early=0.3 + 0.04 * early_ua, late=0.3 + 0.04 * late_ua, settle=release + 0.6,
                                late_at=release + 0.7, half=half))
    return path


PLAIN = puf.Conditions("stand-in", (), 25, 1.8)


def searched(folder, early_ua, late_ua):
    return puf.measure(LATCH_X1, stand_in(folder, early_ua, late_ua), PLAIN, 1, [1], folder / "deck", "stand-in",
                       steps=STEPS)[0]


@pytest.mark.parametrize("early_ua, late_ua, low", [(3.1, 3.1, 3.0), (5.0, 3.1, 3.0), (-20.0, 3.1, 3.0),
                                                    (3.1, -6.2, -6.25), (0.0, 31.6, 31.5), (0.0, -31.6, -31.75)])
def test_search_ends_in_the_bin_of_the_late_balance(early_ua, late_ua, low, tmp_path):
    instance = searched(tmp_path, early_ua, late_ua)
    assert instance.balance_ua[0] == pytest.approx(low + puf.step_ua(STEPS) / 2)
    assert instance.runs >= 2


@pytest.mark.parametrize("late_ua", [31.8, -31.8, 40.0])
def test_a_balance_past_the_bracket_fails(late_ua, tmp_path):
    with pytest.raises(puf.PufError, match="outside"):
        searched(tmp_path, 0.0, late_ua)


def test_runs_off_balance_that_never_settle_fail(tmp_path):
    near = puf.Instance(0, 1, balance_ua=(0.0078125,))
    window = puf.fine_window(near.balance_ua[0], puf.INSTANCE_STEPS)
    text = puf.tail_deck(LATCH_X1, stand_in(tmp_path, 0.01, 0.01), PLAIN, [(1, *window)], "stand-in")
    with pytest.raises(puf.PufError, match="had not settled 30 ns after the release"):
        puf.read_tails(puf.run(text, tmp_path / "tail"), [near], puf.INSTANCE_STEPS, puf.BALANCE_RELEASE_NS)


def test_a_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell here\n")
    with pytest.raises(puf.PufError, match="efmir_latch_x1"):
        puf.measure(LATCH_X1, netlist, PLAIN, 1, [1], tmp_path / "deck", "stand-in", steps=STEPS)
