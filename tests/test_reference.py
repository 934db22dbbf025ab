from pathlib import Path

import pytest

from efmir.reference import ReferenceError, Row, Table, liberty_table, summary

CASE = (Path(__file__).parent / "cases" / "reference" / "two_cells.lib").read_text()


def test_table_is_read_row_by_slew():
    table = liberty_table(CASE, "kit_inv", "Y", "A", "cell_fall")
    assert table.slews == [0.01, 0.1] and table.loads == [0.0, 0.01, 0.1]
    assert table.values == [[0.01, 0.03, 0.21], [0.02, 0.04, 0.22]]


def test_bilinear_interpolation_by_hand():
    table = liberty_table(CASE, "kit_inv", "Y", "A", "cell_fall")
    # halfway in slew and halfway in load between the first two loads: (0.01 + 0.03 + 0.02 + 0.04) / 4
    assert table.at(0.055, 0.005) == pytest.approx(0.025)
    assert table.at(0.1, 0.1) == pytest.approx(0.22)


def test_point_outside_the_table_fails():
    table = Table([0.01, 0.1], [0.0, 0.1], [[1, 2], [3, 4]])
    with pytest.raises(ReferenceError, match="slew 0.2 is outside"):
        table.at(0.2, 0.05)
    with pytest.raises(ReferenceError, match="load -0.001 is outside"):
        table.at(0.05, -0.001)


@pytest.mark.parametrize("cell, pin, related, kind, message", [
    ("kit_nand", "Y", "A", "cell_fall", "0 cells named kit_nand"),
    ("kit_inv", "Z", "A", "cell_fall", "0 pins named Z"),
    ("kit_inv", "Y", "B", "cell_fall", "no timing from B"),
    ("kit_inv", "Y", "A", "cell_rise", "0 tables"),
    ("kit_garbled", "Y", "A", "cell_fall", "cannot read the numbers"),
    ("kit_garbled", "Y", "A", "cell_rise", "3 values for a 2 by 2 table"),
])
def test_missing_or_garbled_table_fails(cell, pin, related, kind, message):
    with pytest.raises(ReferenceError, match=message):
        liberty_table(CASE, cell, pin, related, kind)


def rows(*pairs):
    return [Row("cell_fall", "A", "Y", 0.01, 0.0, ours, kit) for ours, kit in pairs]


def test_summary_takes_the_median_and_the_worst_in_either_order():
    errors = [(1.1, 1.0), (0.7, 1.0), (1.02, 1.0)]
    for order in (errors, errors[::-1]):
        median, worst = summary(rows(*order))
        assert median == pytest.approx(10.0)
        assert worst.error_pct == pytest.approx(-30.0)


def test_summary_of_nothing_fails():
    with pytest.raises(ReferenceError, match="nothing to compare"):
        summary([])


def test_kit_cell_takes_the_extracted_port_order(tmp_path):
    from efmir.reference import kit_cell
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt sky130_fd_sc_hs__inv_1 VNB VPB VPWR VGND Y A\n.ends\n")
    cell = kit_cell("sky130_fd_sc_hs__inv_1", netlist)
    assert cell.ports == ("VNB", "VPB", "VPWR", "VGND", "Y", "A")
    assert cell.inputs == ("A",) and cell.outputs == ("Y",) and cell.supplies == ("VNB", "VPB", "VPWR", "VGND")
    netlist.write_text(".subckt sky130_fd_sc_hs__inv_1 VNB VPB VPWR VGND Z A\n.ends\n")
    with pytest.raises(ReferenceError, match="outputs Z"):
        kit_cell("sky130_fd_sc_hs__inv_1", netlist)
