from dataclasses import replace
from pathlib import Path

import pytest

from efmir.cells import LATCH_X1, NANDSR_X1
from efmir.characterise import (CharacteriseError, check_netlist, deck, figures, kit_library, read_measures, rests,
                                schedule)
from efmir.corners import Corner

CASES = Path(__file__).parent / "cases" / "characterise"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
SS = Corner("ss_n55C_1v62", "ss", 1.62, -55)


def latch_measures(**changes):
    measures = {
        "q_en_1": -8.8e-15, "q_en_2": 8.7e-15,
        "leak_0": 5.3e-10, "node_0_q": 0.0, "node_0_qb": 0.0,
        "leak_1": 3.8e-10, "node_1_q": 0.0, "node_1_qb": 1.8, "node_1_left": 1.8, "node_1_right": 0.0,
        "leak_2": 4.0e-10, "node_2_q": 1.8, "node_2_qb": 0.0, "node_2_left": 0.0, "node_2_right": 1.8,
    }
    measures.update(changes)
    return measures


def test_latch_schedule_has_one_rise_and_one_fall():
    edges, stop = schedule(LATCH_X1)
    assert [(edge.pin, edge.rising, edge.start_ns) for edge in edges] == [("EN", True, 10.0), ("EN", False, 20.0)]
    assert stop == 30.0


def test_nandsr_schedule_moves_one_input_a_step():
    edges, _ = schedule(NANDSR_X1)
    assert [(edge.pin, edge.rising) for edge in edges] == [
        ("R_N", True), ("S_N", False), ("S_N", True), ("R_N", False), ("S_N", False)]


def test_two_inputs_in_one_step_are_refused():
    cell = replace(NANDSR_X1, sequence=({"S_N": 0, "R_N": 0}, {"S_N": 1, "R_N": 1}))
    with pytest.raises(CharacteriseError, match="moves 2 inputs"):
        schedule(cell)


def test_a_missing_edge_is_refused():
    cell = replace(LATCH_X1, sequence=({"EN": 0}, {"EN": 1}))
    with pytest.raises(CharacteriseError, match="no falling edge on EN"):
        schedule(cell)


def test_bistable_state_is_measured_both_ways():
    found = [(rest.levels, rest.high) for rest in rests(LATCH_X1)]
    assert found == [({"EN": 0}, None), ({"EN": 1}, "left"), ({"EN": 1}, "right")]
    assert len(rests(NANDSR_X1)) == 5


def test_deck_loads_the_corner_and_holds_each_state(tmp_path):
    text, names = deck(LATCH_X1, SS, tmp_path / "cell.spice", Path("/kit/sky130.lib.spice"))
    assert '.lib "/kit/sky130.lib.spice" ss' in text.splitlines()
    assert ".temp -55" in text and ".param vdd=1.62" in text
    assert "ven EN 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)" in text
    assert "ven_l1 EN_l1 0 {vdd}" in text
    assert ".nodeset v(xleak1.left)={vdd} v(xleak1.right)=0" in text
    assert ".nodeset v(xleak2.right)={vdd} v(xleak2.left)=0" in text
    assert "let leak_0 = -(v(VPWR_l0)*i(vvpwr_l0) + v(VGND_l0)*i(vvgnd_l0) + v(EN_l0)*i(ven_l0))" in text
    assert sorted(names) == sorted(latch_measures())


def test_capacitance_is_charge_over_swing():
    result = figures(LATCH_X1, TT, latch_measures())
    assert result.rise_capacitance["EN"] == pytest.approx(8.8e-15 / 1.8)
    assert result.fall_capacitance["EN"] == pytest.approx(8.7e-15 / 1.8)
    assert result.capacitance("EN") == pytest.approx(8.75e-15 / 1.8)


def test_leakage_averages_both_stored_values():
    result = figures(LATCH_X1, TT, latch_measures())
    assert result.leakage == pytest.approx({"!EN": 5.3e-10, "EN": 3.9e-10})
    assert result.cell_leakage == pytest.approx(4.6e-10)


def test_output_between_rails_fails():
    with pytest.raises(CharacteriseError, match="QB not at a rail"):
        figures(LATCH_X1, TT, latch_measures(node_1_qb=0.9))


def test_lost_stored_value_fails():
    with pytest.raises(CharacteriseError, match="lost its stored value"):
        figures(LATCH_X1, TT, latch_measures(node_2_left=1.8, node_2_right=0.0, node_2_q=0.0, node_2_qb=1.8))


LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
leak_0 = 5.300641e-10
q_en_1              =  -8.83516e-15 from=  1.00000e-08 to=  1.50000e-08
"""


def test_measures_are_read():
    assert read_measures(LOG, ["leak_0", "q_en_1"]) == {"leak_0": 5.300641e-10, "q_en_1": -8.83516e-15}


def test_missing_measure_fails():
    with pytest.raises(CharacteriseError, match="q_en_2"):
        read_measures(LOG, ["leak_0", "q_en_1", "q_en_2"])


def test_failed_measure_fails():
    log = LOG + "Error: measure  q_en_2  integ : out of interval\n meas tran q_en_2 integ i(ven) from=20n to=25n failed!\n"
    with pytest.raises(CharacteriseError, match="q_en_2"):
        read_measures(log, ["leak_0", "q_en_1", "q_en_2"])


def test_garbled_value_fails():
    with pytest.raises(CharacteriseError, match="no number"):
        read_measures(LOG.replace("5.300641e-10", "5.3x-10"), ["leak_0", "q_en_1"])


def test_ngspice_error_fails():
    with pytest.raises(CharacteriseError, match="Timestep too small"):
        read_measures(LOG + "doAnalyses: TRAN:  Timestep too small\n", ["leak_0", "q_en_1"])


def test_missing_netlist_names_the_build():
    with pytest.raises(CharacteriseError, match="efmir build latch_x1"):
        check_netlist(CASES / "absent.spice", LATCH_X1)


@pytest.mark.parametrize("case, message", [
    ("garbled", "not a usable netlist"),
    ("other_cell", "holds no .subckt efmir_latch_x1"),
    ("port_order", "ports EN QB Q VPWR VGND"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        check_netlist(CASES / f"{case}.spice", LATCH_X1)


def test_kit_not_on_this_machine_fails():
    with pytest.raises(CharacteriseError, match="kit 'nokit'"):
        kit_library("nokit")
