from pathlib import Path

import pytest

from efmir.cells import UnknownCell, lookup


def test_short_and_full_names_resolve():
    cell = lookup("latch_x1")
    assert lookup("efmir_latch_x1") is cell
    assert cell.full_name == "efmir_latch_x1"
    assert cell.folder == Path("cells/efmir_latch_x1")
    assert cell.ports == ("EN", "Q", "QB", "VPWR", "VGND")
    assert lookup("nandsr_x1").storage_nodes == ("left", "right")


def test_unknown_cell_lists_known_ones():
    with pytest.raises(UnknownCell) as error:
        lookup("nokit_cell")
    assert "nokit_cell" in str(error.value)
    assert "latch_x1" in str(error.value) and "nandsr_x1" in str(error.value)
