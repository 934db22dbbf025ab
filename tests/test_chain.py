import json
import math
from pathlib import Path

import pytest

from efmir import chain
from efmir.puf import Conditions, PufError, Resolution

CASES = Path(__file__).resolve().parent / "cases" / "chain"
FOUR = chain.Chain(2, chain.every_challenge(2))
FIT = Resolution(t0_ns=0.2, tau_ns=0.06, settle_ns=2.0, sigma_ua=1.9, mean_ua=-0.1, lines=8, resolution_ns=3.2)
WINDOW = chain.windows(FIT)
CONDITIONS = Conditions("tt_025C_1v80", (".param mc_mm_switch=1",), 25, 1.8)


# Chains and challenges

def test_every_challenge_puts_the_first_stage_lowest():
    assert chain.every_challenge(2) == ((0, 0), (1, 0), (0, 1), (1, 1))


def test_drawn_challenges_repeat_and_differ():
    drawn = chain.draw_challenges(8, 4)
    assert drawn == chain.draw_challenges(8, 4)
    assert len(set(drawn)) == 8 and all(len(challenge) == 4 for challenge in drawn)
    assert chain.draw_challenges(16, 4, seed=3) != chain.draw_challenges(16, 4, seed=4)
    assert sorted(chain.draw_challenges(16, 4)) == sorted(chain.every_challenge(4))


@pytest.mark.parametrize("word, stages", [(17, 4), (0, 4), (2, 0)])
def test_impossible_challenge_counts_fail(word, stages):
    with pytest.raises(PufError):
        chain.draw_challenges(word, stages)


@pytest.mark.parametrize("stages, challenges", [(2, ((0, 1, 0),)), (2, ((0, 2),)), (0, ((),)), (2, ())])
def test_a_challenge_that_does_not_fit_the_chain_fails(stages, challenges):
    with pytest.raises(PufError):
        chain.Chain(stages, challenges)


def test_odd_crossings_swap_the_launch_sources():
    assert [chain.crossed(FOUR, index) for index in range(4)] == [False, True, True, False]
    straight = "\n".join(chain.bisection_lines(0, 0, 1.8, WINDOW, False))
    crossed = "\n".join(chain.bisection_lines(0, 1, 1.8, WINDOW, True))
    assert "alter @va[pwl] = [ 0 0 $&sa " in straight and "alter @vb[pwl] = [ 0 0 $&sb " in straight
    assert "alter @vb[pwl] = [ 0 0 $&sa " in crossed and "alter @va[pwl] = [ 0 0 $&sb " in crossed


# Windows

def test_windows_from_the_fit():
    assert WINDOW.read_ns == 3.2 and WINDOW.part_ns == pytest.approx(1.2)
    assert WINDOW.part_first_ns == pytest.approx(0.2 + 0.06 * math.log(1 / (chain.FIRST_SIGMA * 1.9)))
    assert WINDOW.first_ns == pytest.approx(WINDOW.part_first_ns + 2.0)


def test_the_first_window_never_passes_the_full_read():
    slow = Resolution(-1.5, 0.9, 3.8, 1.1, 0.0, 8, 4.0)
    window = chain.windows(slow)
    assert window.part_first_ns == pytest.approx(0.2) and window.first_ns == pytest.approx(4.0)


def test_the_liberty_read_replaces_the_fit_s():
    assert chain.windows(FIT, 3.21).read_ns == 3.21


@pytest.mark.parametrize("change", [{"tau_ns": 0.0}, {"sigma_ua": -1.0}, {"settle_ns": 3.3}])
def test_a_fit_without_windows_fails(change):
    values = {**FIT.__dict__, **change}
    with pytest.raises(PufError):
        chain.windows(Resolution(**values))


# Reading a session

def test_three_chains_are_read():
    chains, edges = chain.read_chains((CASES / "three_chains.txt").read_text(), FOUR, [1, 2, 3], 1.8, (3,))
    assert [instance.bits for instance in chains] == [(1, 1, 1, 1), (1, 1, 0, 0), (0, 1, 1, 1)]
    assert [instance.seed for instance in chains] == [1, 2, 3]
    assert chains[0].balance_ps == {3: pytest.approx((-2.4113 - 2.2238) / 2)}
    assert chains[2].arrival_ps[3] == pytest.approx(-0.025, abs=1e-9)
    assert [instance.runs for instance in chains] == [7, 7, 7] and edges == []


@pytest.mark.parametrize("name, message", [
    ("missing_skew.txt", "printed 0 fields"),
    ("garbled_level.txt", "no number"),
    ("doubled_response.txt", "two response lines"),
    ("unresolved.txt", "has not resolved"),
    ("wide_bin.txt", "not on one step"),
])
def test_a_broken_session_fails(name, message):
    with pytest.raises(PufError, match=message):
        chain.read_chains((CASES / name).read_text(), FOUR, [1, 2, 3], 1.8, (3,))


def test_the_nominal_chain_may_stay_unresolved_where_a_seeded_one_may_not():
    text = (CASES / "unresolved.txt").read_text()
    chains, _ = chain.read_chains(text, FOUR, [None, 2, 3], 1.8, (3,))
    assert chains[0].bits == (1, 1, None, 1) and chains[1].bits == (1, 1, 0, 0)
    with pytest.raises(PufError, match=r"chain 0 \(seed 1\), challenge 2 has not resolved"):
        chain.read_chains(text, FOUR, [1, 2, 3], 1.8, (3,))


def test_a_chain_that_printed_nothing_fails():
    with pytest.raises(PufError, match="chain 3 .* no complete response"):
        chain.read_chains((CASES / "three_chains.txt").read_text(), FOUR, [1, 2, 3, 4], 1.8, (3,))


def test_bounds_out_of_order_fail():
    with pytest.raises(PufError, match="out of order"):
        chain.read_output("skew 0 0\nhi = 1e-12\nlo = 0\ncenter = 0\nruns = 7")


def test_too_few_runs_fail():
    with pytest.raises(PufError, match="runs"):
        chain.read_skew(["-2.4113E-12", "-2.2238E-12", "3.4012E-12", "6"], "case")


# End bins of the bracket

STEP = chain.step_ps()


@pytest.mark.parametrize("low, side", [
    (-12.0, -1), (-12.0 + STEP, 0), (12.0 - 2 * STEP, 0), (12.0 - STEP, 1),
])
def test_end_bins_are_found(low, side):
    assert chain.on_edge(low, low + STEP, 0.0) == side


def fake_runs(monkeypatch, outputs):
    decks = []

    def run(text, folder, kit="sky130A"):
        decks.append(text)
        return outputs.pop(0)
    monkeypatch.setattr(chain, "run", run)
    return decks


def response(number, index, q=1.8, qn=0.0):
    return f"response {number} {index} {q} {qn} 3e-09 5e-10 5e-10 1"


def skew(number, index, low, high, center, runs):
    return "\n".join([f"skew {number} {index}", f"lo = {low!r}", f"hi = {high!r}", f"center = {center!r}",
                      f"runs = {runs}"])


def test_a_balance_in_an_end_bin_is_bisected_a_bracket_out(monkeypatch):
    single = chain.Chain(1, ((0,),))
    first = "\n".join([response(0, 0), skew(0, 0, (12 - STEP) * 1e-12, 12e-12, 0, 7)])
    moved = skew(0, 0, 14e-12, (14 + STEP) * 1e-12, 12e-12, 7)
    decks = fake_runs(monkeypatch, [first, moved])
    found = chain.measure(single, CONDITIONS, (Path("s"), Path("a")), [5], WINDOW, (0.5,), (0,), Path("f"), "case")
    assert found[0].balance_ps[0] == pytest.approx(14 + STEP / 2)
    assert found[0].runs == 14
    assert "let center = 1.2e-11" in decks[1] and "setseed 5" in decks[1]


def test_a_balance_past_every_bracket_fails(monkeypatch):
    single = chain.Chain(1, ((0,),))
    outputs = ["\n".join([response(0, 0), skew(0, 0, -12e-12, (-12 + STEP) * 1e-12, 0, 7)])]
    for shift in range(1, chain.EDGE_SHIFTS + 1):
        center = -12 * shift
        outputs.append(skew(0, 0, (center - 12) * 1e-12, (center - 12 + STEP) * 1e-12, center * 1e-12, 7))
    fake_runs(monkeypatch, outputs)
    with pytest.raises(PufError, match="more than 60 ps"):
        chain.measure(single, CONDITIONS, (Path("s"), Path("a")), [5], WINDOW, (0.5,), (0,), Path("f"), "case")


def test_a_moved_bisection_that_turns_back_fails(monkeypatch):
    single = chain.Chain(1, ((0,),))
    first = "\n".join([response(0, 0), skew(0, 0, (12 - STEP) * 1e-12, 12e-12, 0, 7)])
    back = skew(0, 0, 0.0, STEP * 1e-12, 12e-12, 7)
    fake_runs(monkeypatch, [first, back])
    with pytest.raises(PufError, match="does not turn once"):
        chain.measure(single, CONDITIONS, (Path("s"), Path("a")), [5], WINDOW, (0.5,), (0,), Path("f"), "case")


def test_a_balance_on_the_edge_itself_is_found_in_the_moved_bracket(monkeypatch):
    # the case of two chains at ss_n55C_1v62: first the lowest bin, then the middle of the bracket below
    single = chain.Chain(1, ((0,),))
    first = "\n".join([response(0, 0), skew(0, 0, 52.048e-12, (52.048 + STEP) * 1e-12, 64.048e-12, 7)])
    moved = skew(0, 0, (52.048 - STEP) * 1e-12 + STEP * 1e-12, (52.048 + STEP) * 1e-12, 52.048e-12, 7)
    fake_runs(monkeypatch, [first, moved])
    found = chain.measure(single, CONDITIONS, (Path("s"), Path("a")), [5], WINDOW, (0.5,), (0,), Path("f"), "case")
    assert found[0].balance_ps[0] == pytest.approx(52.048 + STEP / 2)


# Offset and the sign of each response

def test_the_largest_skew_is_taken_in_either_order():
    assert chain.largest_skew({0: 0.3, 1: -0.5, 2: 0.4}) == -0.5
    assert chain.largest_skew({0: -0.5, 1: 0.3, 2: 0.4}) == -0.5
    assert chain.largest_skew({0: 0.5, 1: -0.3}) == chain.largest_skew({0: -0.3, 1: 0.5}) == 0.5
    with pytest.raises(PufError):
        chain.largest_skew({})


def instance(bit, balance):
    return chain.ChainInstance(0, 1, (bit,), (0.0,), {0: balance})


def test_a_response_against_its_skew_is_found():
    far = 2 * STEP + 0.01
    assert chain.disagreements([instance(1, -far), instance(0, far)]) == []
    assert len(chain.disagreements([instance(0, -far)])) == 1
    assert len(chain.disagreements([instance(1, far)])) == 1
    assert chain.disagreements([instance(1, 2 * STEP - 0.01), instance(0, -(2 * STEP - 0.01))]) == []


def test_the_nominal_arrivals_are_read_from_a_scout():
    text = "\n".join(f"response 0 {index} 0 0 0 {5.1e-10 + index * 4e-12!r} 5.2e-10 1" for index in range(4))
    assert chain.read_arrivals(text, FOUR) == pytest.approx((0.52, 0.52, 0.52, 0.522))
    with pytest.raises(PufError, match="challenge 3"):
        chain.read_arrivals("\n".join(text.splitlines()[:3]), FOUR)
