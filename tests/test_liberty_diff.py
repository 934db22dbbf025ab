import importlib.util
from pathlib import Path

import pytest

CASE = (Path(__file__).parent / "cases" / "liberty_diff" / "small.lib").read_text()
spec = importlib.util.spec_from_file_location("liberty_diff", Path(__file__).parents[1] / "benches" / "probes" / "liberty_diff.py")
liberty_diff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(liberty_diff)


def moved(old: str, new: str) -> list[str]:
    before, after = liberty_diff.entries(CASE), liberty_diff.entries(CASE.replace(old, new))
    return liberty_diff.compare(before, after)[0]


def test_entries_are_keyed_by_their_groups():
    found = liberty_diff.entries(CASE)
    assert found["library(small)/cell(inv)/pin(Y)/timing[A,combinational,]/cell_rise(delay_5x5)/values"] == [0.1, 0.2]
    assert found["library(small)/cell(inv)/pin(A)/capacitance"] == [0.002]


def test_a_delay_may_move_one_percent_or_one_picosecond():
    # 0.200 ns may move 2 ps, 0.100 ns 1 ps
    assert moved('"0.100, 0.200"', '"0.100, 0.2019"') == []
    assert len(moved('"0.100, 0.200"', '"0.100, 0.2021"')) == 1
    assert moved('"0.100, 0.200"', '"0.1009, 0.200"') == []
    assert len(moved('"0.100, 0.200"', '"0.0989, 0.200"')) == 1


def test_energy_capacitance_and_leakage_may_move_two_percent():
    assert moved('"0.010, 0.020"', '"0.01019, 0.020"') == []
    assert moved('"0.010, 0.020"', '"0.00981, 0.020"') == []
    assert len(moved('"0.010, 0.020"', '"0.01021, 0.020"')) == 1
    assert len(moved('"0.010, 0.020"', '"0.00979, 0.020"')) == 1
    assert len(moved("capacitance : 0.002;", "capacitance : 0.001961;")) == 0
    assert len(moved("capacitance : 0.002;", "capacitance : 0.00195;")) == 1
    assert len(moved("cell_leakage_power : 0.5;", "cell_leakage_power : 0.511;")) == 1


def test_the_largest_change_is_kept_in_both_orders():
    for first, second in (("0.1005", "0.2015"), ("0.1008", "0.2002")):
        before = liberty_diff.entries(CASE)
        after = liberty_diff.entries(CASE.replace('"0.100, 0.200"', f'"{first}, {second}"'))
        share, where = liberty_diff.compare(before, after)[1]["cell_rise"]
        expected = max(abs(float(first) - 0.1) / 0.001, abs(float(second) - 0.2) / 0.002)
        assert share == pytest.approx(expected)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.100, 0.200");', 'values ("0.100, 0.2x0");', "no number"),
    ("    }\n}\n", "    }\n", "never closed"),
    ("area : 4.8;", "area : 4.8", "has no end"),
])
def test_a_garbled_file_fails(old, new, message):
    with pytest.raises(liberty_diff.DiffError, match=message):
        liberty_diff.entries(CASE.replace(old, new))


def test_files_with_other_entries_fail():
    before = liberty_diff.entries(CASE)
    after = liberty_diff.entries(CASE.replace("area : 4.8;", ""))
    with pytest.raises(liberty_diff.DiffError, match="different entries"):
        liberty_diff.compare(before, after)
