from pathlib import Path

import pytest

from efmir.cells import LATCH_X1, NANDSR_X1
from efmir.characterise import Arc, Figures
from efmir.corners import Corner
from efmir.liberty import LibertyError, lef_area, write_liberty
from efmir.puf import read_resolution_ns

CASES = Path(__file__).parent / "cases" / "liberty"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
SS = Corner("ss_125C_1v62", "ss", 1.62, 125)


def latch_figures(corner=TT):
    return Figures(LATCH_X1, corner, rise_capacitance={"EN": 4.9e-15}, fall_capacitance={"EN": 4.8e-15},
                   leakage={"!EN": 5.3e-10, "EN": 3.9e-10})


def test_area_is_width_times_height():
    assert lef_area(CASES / "latch_x1.lef") == pytest.approx(4.8 * 3.33)


@pytest.mark.parametrize("case, message", [("no_size", "0 SIZE"), ("garbled_size", "cannot read SIZE"), ("absent", "cannot read")])
def test_bad_lef_fails(case, message):
    with pytest.raises(LibertyError, match=message):
        lef_area(CASES / f"{case}.lef")


def test_liberty_holds_units_and_figures(tmp_path):
    path = tmp_path / "efmir__tt_025C_1v80.lib"
    write_liberty(path, TT, [latch_figures()], {"efmir_latch_x1": 15.984})
    text = path.read_text()
    assert 'library ("efmir__tt_025C_1v80") {' in text
    assert 'capacitive_load_unit (1, "pf");' in text and 'leakage_power_unit : "1nW";' in text
    assert "area : 15.984;" in text

    # 4.85 fF is 0.00485 pF, and 0.53 nW at EN low
    assert "capacitance : 0.00485;" in text
    assert "rise_capacitance : 0.0049;" in text and "fall_capacitance : 0.0048;" in text
    assert 'when : "!EN";\n            value : 0.53;' in text
    assert "cell_leakage_power : 0.46;" in text
    assert 'clear : "!EN";' in text and "clear_preset_var2 : L;" in text
    assert 'function : "IQN";' in text
    assert text.count("{") == text.count("}")


def test_figures_of_another_corner_are_refused(tmp_path):
    with pytest.raises(LibertyError, match="at ss_125C_1v62, not tt_025C_1v80"):
        write_liberty(tmp_path / "x.lib", TT, [latch_figures(SS)], {"efmir_latch_x1": 15.984})


def arcs_of(*arcs):
    return {arc: [[1e-10] * 5 for _ in range(5)] for arc in arcs}


@pytest.mark.parametrize("arc, kind, sense", [
    (Arc("S_N", False, "Q", True), "preset", "negative_unate"),
    (Arc("S_N", False, "QN", False), "clear", "positive_unate"),
    (Arc("R_N", False, "Q", False), "clear", "positive_unate"),
    (Arc("R_N", False, "QN", True), "preset", "negative_unate"),
])
def test_set_and_reset_arcs_follow_the_latch_group(tmp_path, arc, kind, sense):
    result = Figures(NANDSR_X1, TT, rise_capacitance={"S_N": 1e-15, "R_N": 1e-15},
                     fall_capacitance={"S_N": 1e-15, "R_N": 1e-15}, leakage={"S_N&R_N": 1e-10})
    result.delay = arcs_of(arc)
    result.transition = arcs_of(arc)
    path = tmp_path / "x.lib"
    write_liberty(path, TT, [result], {"efmir_nandsr_x1": 15.984})
    group = path.read_text().split(f'related_pin : "{arc.related}";')[1]
    assert group.split("\n")[1].strip() == f'timing_sense : "{sense}";'
    assert group.split("\n")[2].strip() == f'timing_type : "{kind}";'
    assert ("cell_rise" if arc.output_rising else "cell_fall") in group.split("timing ()")[0]


def test_enable_that_clears_both_outputs_is_a_clear_arc_on_each(tmp_path):
    result = latch_figures()
    result.delay = arcs_of(Arc("EN", False, "Q", False), Arc("EN", False, "QB", False))
    result.transition = dict(result.delay)
    path = tmp_path / "x.lib"
    write_liberty(path, TT, [result], {"efmir_latch_x1": 15.984})
    text = path.read_text()
    assert text.count('timing_type : "clear";') == 2 and text.count('timing_sense : "positive_unate";') == 2


def test_pulse_width_is_a_low_pulse_table(tmp_path):
    result = latch_figures()
    result.pulse = {"EN": [1e-10, 2e-10, 3e-10, 4e-10, 5e-10]}
    path = tmp_path / "x.lib"
    write_liberty(path, TT, [result], {"efmir_latch_x1": 15.984})
    text = path.read_text()
    assert 'timing_type : "min_pulse_width";' in text
    assert 'fall_constraint ("pulse_5") {' in text and 'values ("0.1, 0.2, 0.3, 0.4, 0.5");' in text
    assert "rise_constraint" not in text


def test_non_unate_arc_states_the_slower_edge(tmp_path):
    from efmir.cells import ARBSTAGE_X1
    slow, fast = [[3e-10] * 5 for _ in range(5)], [[1e-10] * 5 for _ in range(5)]
    for first, second in ((slow, fast), (fast, slow)):
        result = Figures(ARBSTAGE_X1, TT, rise_capacitance=dict.fromkeys("ABC", 1e-15),
                         fall_capacitance=dict.fromkeys("ABC", 1e-15), leakage={"!A&!B&!C": 1e-10})
        result.delay = {Arc("C", True, "YA", True): first, Arc("C", False, "YA", True): second}
        result.transition = dict(result.delay)
        path = tmp_path / "x.lib"
        write_liberty(path, TT, [result], {"efmir_arbstage_x1": 20.0})
        text = path.read_text()
        assert 'timing_sense : "non_unate";' in text and 'timing_type : "combinational";' in text
        assert 'values ("0.3, 0.3, 0.3, 0.3, 0.3"' in text.split("cell_rise")[1]
        assert "latch (" not in text and 'function : "(A&!C) | (B&C)";' in text


def test_resolution_time_is_rounded_up_and_read_back(tmp_path):
    path = tmp_path / "efmir__tt_025C_1v80.lib"
    result = latch_figures()
    result.resolution_ns = 4.1401
    write_liberty(path, TT, [result], {"efmir_latch_x1": 15.984})
    text = path.read_text()
    assert "define (efmir_resolution_ns, cell, float);" in text
    assert "efmir_resolution_ns : 4.15;" in text
    assert read_resolution_ns(path, LATCH_X1) == 4.15


def test_cells_without_a_resolution_time_carry_none(tmp_path):
    path = tmp_path / "efmir__tt_025C_1v80.lib"
    write_liberty(path, TT, [latch_figures()], {"efmir_latch_x1": 15.984})
    assert "efmir_resolution_ns :" not in path.read_text()
