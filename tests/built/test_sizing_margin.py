"""Runs after `efmir build`: the sizing margin of nandsr_x1 is graded within half a sigma of balance at the
fastest and the slowest sizing condition."""

from dataclasses import replace
from pathlib import Path

import pytest

from efmir import puf, sizing
from efmir.cells import NANDSR_X1

ROOT = Path(__file__).parent.parent.parent
NETLIST = ROOT / "build" / "schematic" / "efmir_nandsr_x1.spice"
STEP_UA = puf.step_ua(sizing.MARGIN_STEPS)

# nandsr_x1's least sigma at these conditions' Liberty corners (runs/puf-benches.md)
CONDITIONS = {"ff": (sizing.Condition("ff", -55.0, 1.98), 2.85), "ss": (sizing.Condition("ss", -55.0, 1.62), 1.05)}
POINTS = 11


@pytest.mark.parametrize("name", sorted(CONDITIONS))
def test_margin_is_graded_within_half_a_sigma(name, tmp_path):
    condition, sigma = CONDITIONS[name]
    nominal = replace(condition.session("sky130A"), mismatch=False)
    found = []
    for index in range(POINTS):
        injected = (index / (POINTS - 1) - 0.5) * sigma
        text = NETLIST.read_text().replace(".ends", f"iinjected left right dc {injected!r}u\n.ends")
        (tmp_path / f"point{index}.spice").write_text(text)
        balance = puf.measure(NANDSR_X1, tmp_path / f"point{index}.spice", nominal, 1, [1], tmp_path / f"run{index}",
                              "margin", steps=sizing.MARGIN_STEPS)[0].balance_ua[0]
        found.append((injected, balance))

    # the balance moves one for one with the injected current, so every point has a margin of its own
    first = found[0][1] + found[0][0]
    for injected, balance in found:
        assert balance == pytest.approx(first - injected, abs=2 * STEP_UA)
    balances = [balance for _, balance in found]
    assert all(later < earlier for earlier, later in zip(balances, balances[1:]))
