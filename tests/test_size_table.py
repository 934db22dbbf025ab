import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from efmir import size_table
from efmir.cells import CELLS
from efmir.size_table import SizeError

CASES = Path(__file__).parent / "cases" / "size_table"
ROOT = Path(__file__).parent.parent


def test_table_and_variables():
    entries = size_table.read_table(CASES / "pair.toml")
    assert [entry.name for entry in entries] == ["cross_n", "out_p"]
    assert entries[0].devices == ("MNXL", "MNXR")
    found = size_table.variables(entries)
    assert [(variable.entry, variable.key, variable.steps) for variable in found] == [("cross_n", "w", 4), ("cross_n", "l", 1)]
    assert size_table.position(entries, found) == [0.5, 0.15]


@pytest.mark.parametrize("case, words", [
    ("outside", "outside w_range"), ("off_grid", "grid"), ("doubled", "in two entries"),
    ("no_l_range", "needs l_range"), ("garbled", "garbled"), ("absent", "cannot read"),
])
def test_bad_table_fails(case, words):
    with pytest.raises(SizeError, match=words):
        size_table.read_table(CASES / f"{case}.toml")


@pytest.mark.parametrize("point, sizes", [
    ([0.524, 0.17], ("0.50", "0.15")), ([0.526, 0.18], ("0.55", "0.20")),
    ([0.9, 0.0], ("0.60", "0.15")), ([0.1, 0.5], ("0.40", "0.20")),
])
def test_snap_to_the_grid_inside_the_bounds(point, sizes):
    found = size_table.variables(size_table.read_table(CASES / "pair.toml"))
    assert size_table.snap(point, found) == tuple(Decimal(size) for size in sizes)


def test_apply_refuses_a_size_outside_its_bounds():
    entries = size_table.read_table(CASES / "pair.toml")
    found = size_table.variables(entries)
    with pytest.raises(SizeError, match="outside its bounds"):
        size_table.apply(entries, found, (Decimal("0.65"), Decimal("0.15")))


def test_write_back_keeps_comments_and_reads_the_same(tmp_path):
    shutil.copy(CASES / "pair.toml", tmp_path / "sizes.toml")
    shutil.copy(CASES / "pair.sch", tmp_path / "cell.sch")
    entries = size_table.read_table(tmp_path / "sizes.toml")
    found = size_table.variables(entries)
    changed = size_table.apply(entries, found, (Decimal("0.55"), Decimal("0.20")))

    size_table.write_table(tmp_path / "sizes.toml", changed)
    size_table.write_schematic(tmp_path / "cell.sch", changed)
    assert size_table.read_table(tmp_path / "sizes.toml") == changed
    assert "w = 0.70  # widest the row takes" in (tmp_path / "sizes.toml").read_text()
    assert size_table.schematic_sizes(tmp_path / "cell.sch") == {
        "MNXL": (Decimal("0.55"), Decimal("0.2")), "MNXR": (Decimal("0.55"), Decimal("0.2")),
        "MPOL": (Decimal("0.7"), Decimal("0.15"))}


def test_schematic_without_a_device_fails(tmp_path):
    shutil.copy(CASES / "no_mpol.sch", tmp_path / "cell.sch")
    with pytest.raises(SizeError, match="no device MPOL"):
        size_table.write_schematic(tmp_path / "cell.sch", size_table.read_table(CASES / "pair.toml"))


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_cell_table_matches_its_schematic(cell):
    entries = size_table.read_table(ROOT / cell.folder / "sizes.toml")
    drawn = size_table.schematic_sizes(ROOT / cell.folder / f"{cell.full_name}.sch")
    assert {device: (entry.w, entry.l) for entry in entries for device in entry.devices} == drawn
