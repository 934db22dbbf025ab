"""Runs after `efmir build`: the chain decks against a 2 ps step and against runs that all go to the full read."""

import statistics
from pathlib import Path

import pytest

from efmir import chain, puf

ROOT = Path(__file__).parent.parent.parent
SEEDS = list(range(1, 9))

# The arbiter's fit at tt_025C_1v80 (runs/puf-benches.md) and its Liberty
# read, fixed here because the fits of efmir lib run after these tests
WINDOW = chain.windows(puf.Resolution(0.2013, 0.06259, 2.1589, 1.8642, -0.1477, 8, 3.1715), 3.18)


def typical(mismatch=True):
    return puf.Conditions("tt_025C_1v80", puf.kit_section("sky130A", "tt_mm"), 25.0, 1.8, mismatch)


def chains_of(chain_here, folder, balanced):
    netlists = chain.check_netlists(ROOT)
    arrivals = chain.scout(chain_here, typical(False), netlists, WINDOW, folder / "scout", "sky130A")
    return chain.measure(chain_here, typical(), netlists, SEEDS, WINDOW, arrivals, balanced, folder / "chains", "test")


def test_skews_hold_to_a_2ps_step(tmp_path, monkeypatch):
    # Ten steps (0.023 ps), so that the two bisections' own bins do not hide the step's effect
    monkeypatch.setattr(chain, "SKEW_STEPS", 10)
    single = chain.Chain(2, ((0, 0),))
    coarse = chains_of(single, tmp_path / "coarse", (0,))
    monkeypatch.setattr(chain, "TIME_STEP_PS", 2)
    fine = chains_of(single, tmp_path / "fine", (0,))
    for new, old in zip(coarse, fine):
        assert abs(new.balance_ps[0] - old.balance_ps[0]) <= 0.2, f"seed {new.seed}"
        assert new.bits == old.bits, f"seed {new.seed}"
    assert statistics.stdev(instance.balance_ps[0] for instance in coarse) > 2


def test_early_ends_read_what_full_runs_read(tmp_path, monkeypatch):
    every = chain.Chain(2, chain.every_challenge(2))
    early = chains_of(every, tmp_path / "early", (1,))

    # Nothing parts or settles past these shares, so every run goes on to its full read
    monkeypatch.setattr(chain, "PARTED_SHARE", 1.01)
    monkeypatch.setattr(chain, "APART_SHARE", 1.01)
    full = chains_of(every, tmp_path / "full", (1,))
    assert all(instance.late_reads == 4 for instance in full)
    for new, old in zip(early, full):
        assert new.bits == old.bits, f"seed {new.seed}"
        assert new.balance_ps == pytest.approx(old.balance_ps, abs=1e-9), f"seed {new.seed}"
        assert new.runs < old.runs
    assert chain.disagreements(early) == []
    assert len({instance.bits for instance in early}) > 2
