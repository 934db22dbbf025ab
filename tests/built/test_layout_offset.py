"""Runs after `efmir build`: the layout offset of latch_x1 against a known current and against its own mirror image."""

import re
from pathlib import Path

import pytest

from efmir import layout_offset as offsets
from efmir import puf
from efmir.cells import LATCH_X1
from efmir.corners import read_corners

ROOT = Path(__file__).parent.parent.parent
NETLIST = ROOT / "build" / "extracted" / "efmir_latch_x1.spice"
TT = next(corner for corner in read_corners(ROOT / "signoff" / "efmir.limits.toml") if corner.name == "tt_025C_1v80")
KNOWN_UA = 0.1
STEP_UA = puf.step_ua(puf.NOMINAL_STEPS)


def balance(netlist, folder):
    return offsets.balance(LATCH_X1, ROOT, TT, folder) if netlist is None else puf.nominal_offset(
        LATCH_X1, netlist, offsets.conditions(TT, "sky130A"), folder, load=None)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return balance(None, tmp_path_factory.mktemp("drawn")).value


# A source inside the cell that drives KNOWN_UA from left to right adds to
# the injected current, so the balance moves by exactly -KNOWN_UA.
def test_known_current_moves_the_balance_by_itself(drawn, tmp_path):
    text = NETLIST.read_text().replace(".ends", f"iknown left right dc {KNOWN_UA}u\n.ends")
    (tmp_path / "known.spice").write_text(text)
    moved = balance(tmp_path / "known.spice", tmp_path / "run")
    assert moved - drawn == pytest.approx(-KNOWN_UA, abs=2 * STEP_UA)


# The mirror image of the netlist, with every mirrored net renamed, must
# balance at the negative of the drawn cell.
def test_mirror_image_balances_at_the_negative(drawn, tmp_path):
    image = {}
    for first, second in LATCH_X1.mirrored:
        image[first], image[second] = second, first
    body = re.sub(r"\b(" + "|".join(image) + r")\b", lambda found: image[found[1]],
                  NETLIST.read_text().split("\n", 2)[2])
    header = NETLIST.read_text().split("\n", 2)[:2]
    (tmp_path / "mirror.spice").write_text("\n".join(header) + "\n" + body)
    mirrored = balance(tmp_path / "mirror.spice", tmp_path / "run")
    assert abs(drawn) > 4 * STEP_UA
    assert mirrored == pytest.approx(-drawn, abs=2 * STEP_UA)
