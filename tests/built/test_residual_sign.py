"""Runs after `efmir build`: the lean of the nominal latch_x1, which the offset fault must add to."""

from pathlib import Path

import pytest

from efmir import puf
from efmir.cells import LATCH_X1

ROOT = Path(__file__).parent.parent.parent


# The offset fault widens MNXL, which pulls the left node down. It adds to the
# residual only while the nominal cell leans the same way: a negative balance
# current, so Q = 1. With the Q load that holds at the two corners where the
# fault is caught; at ss_n55C_1v62 the residual leans to Q = 0.
@pytest.mark.parametrize("process, temp, vdd", [("ss", 125, 1.62), ("ff", -55, 1.98)])
def test_latch_x1_leans_to_q_high(process, temp, vdd, tmp_path):
    conditions = puf.Conditions(process, puf.kit_section("sky130A", f"{process}_mm"), temp, vdd, mismatch=False)
    balance = puf.nominal_offset(LATCH_X1, ROOT / "build" / "extracted" / "efmir_latch_x1.spice", conditions, tmp_path)
    assert balance < 0
    assert puf.predicted_bit(LATCH_X1, balance) == 1
