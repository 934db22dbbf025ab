from dataclasses import replace
from pathlib import Path

import pytest

from efmir.cells import LATCH_X1, LOADS_PF, NANDSR_X1
from efmir.characterise import (ENERGY_SHARE, LEAD_NS, MIRROR_F, MIRROR_OHM, PULSE_GUARD, SETTLE_SHARE, SLEWS_NS, Arc, CharacteriseError,
                                Measures, Run, check_function, check_netlist, deck, edges, figures, holds, kit_library,
                                point_name, pulse_widest, read_measures, read_scan, rests, runs, schedule, settle_times,
                                step_length)
from efmir.corners import Corner

CASES = Path(__file__).parent / "cases" / "characterise"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
SS = Corner("ss_n55C_1v62", "ss", 1.62, -55)
MODELS = (".param MC_MM_SWITCH=0", ".include \"/kit/models.spice\"")

POINTS = [point_name(row, column) for row in range(len(SLEWS_NS)) for column in range(len(LOADS_PF))]

# Every step of the made-up runs lasts 10 ns
STEP_S = 10e-9


def mirror(edge: str, point: str, joules: float, vdd: float = 1.8) -> dict[str, float]:
    """Mirror capacitor levels at both ends of an energy window that give joules from the supply, centred
    on 0 V so that the mirror's resistor drains nothing."""
    swing = joules / (vdd * MIRROR_F)
    return {f"ea_{edge}_{point}": swing / 2, f"eb_{edge}_{point}": -swing / 2}


def latch_measures(**changes):
    """A latch run in which the nominal cell resolves to Q = 1, with round figures at every point."""
    measures = {
        "leak_0": 5.3e-10, "node_0_q": 0.0, "node_0_qb": 0.0,
        "leak_1": 3.8e-10, "node_1_q": 0.0, "node_1_qb": 1.8, "node_1_left": 1.8, "node_1_right": 0.0,
        "leak_2": 4.0e-10, "node_2_q": 1.8, "node_2_qb": 0.0, "node_2_left": 0.0, "node_2_right": 1.8,
        "q_0_1": -8.8e-15, "q_0_2": 8.7e-15, "q_1_1": 8.0e-15, "q_2_1": 8.0e-15,
    }
    # Q high goes with the right storage node high; reset holds both high
    levels = {0: [(0, 0), (1, 0), (0, 0)], 1: [(0, 1), (0, 0)], 2: [(1, 0), (0, 0)]}
    for point in POINTS:
        for run, steps in levels.items():
            for step, (q, qb) in enumerate(steps):
                measures[f"len_{run}_{point}_{step}"] = STEP_S
                nodes = {"q": q, "qb": qb, "left": 1 - q, "right": 1 - qb}
                for name, high in nodes.items():
                    for window in ("w0", "w1"):
                        measures[f"{window}_{run}_{step}_{name}_{point}"] = 1.8 * high
                measures[f"lv_{run}_{step}_q_{point}"] = 1.8 * q
                measures[f"lv_{run}_{step}_qb_{point}"] = 1.8 * qb
        for edge in ("0_1", "0_2", "1_1", "2_1"):
            measures.update(mirror(edge, point, 30e-15))
            for pin in ("q", "qb"):
                measures[f"d_{edge}_{pin}_{point}"] = 100e-12
                measures[f"tr_{edge}_{pin}_{point}"] = 40e-12
                measures[f"tf_{edge}_{pin}_{point}"] = 30e-12
    measures.update(changes)
    return Measures(measures, set())


def test_latch_runs_leave_the_bistable_state_both_ways():
    found = [(run.sequence, run.high) for run in runs(LATCH_X1)]
    assert found == [(({"EN": 0}, {"EN": 1}, {"EN": 0}), None),
                     (({"EN": 1}, {"EN": 0}), "left"), (({"EN": 1}, {"EN": 0}), "right")]


def test_latch_schedule_marks_the_evaluation_as_a_race():
    every, count = schedule(LATCH_X1)
    assert [(edge.copy, edge.pin, edge.rising, edge.index, edge.race) for edge in every] == [
        (0, "EN", True, 1, True), (0, "EN", False, 2, False), (1, "EN", False, 1, False), (2, "EN", False, 1, False)]
    assert count == 3


def test_nandsr_sequence_moves_one_input_a_step():
    found = [(edge.pin, edge.rising) for edge in edges(NANDSR_X1, runs(NANDSR_X1)[0])]
    assert found == [("R_N", True), ("S_N", False), ("S_N", True), ("R_N", False), ("S_N", False), ("S_N", True),
                     ("S_N", False), ("R_N", True)]
    assert not any(edge.race for edge in schedule(NANDSR_X1)[0])


def test_two_inputs_in_one_step_are_refused():
    cell = replace(NANDSR_X1, sequence=({"S_N": 0, "R_N": 0}, {"S_N": 1, "R_N": 1}), bistable=({"S_N": 0, "R_N": 0},))
    with pytest.raises(CharacteriseError, match="moves 2 inputs"):
        schedule(cell)


def test_a_missing_edge_is_refused():
    cell = replace(LATCH_X1, sequence=({"EN": 1}, {"EN": 0}), races=())
    with pytest.raises(CharacteriseError, match="no rising edge on EN"):
        schedule(cell)


def test_bistable_state_is_measured_both_ways():
    found = [(rest.levels, rest.high) for rest in rests(LATCH_X1)]
    assert found == [({"EN": 0}, None), ({"EN": 1}, "left"), ({"EN": 1}, "right")]
    assert len(rests(NANDSR_X1)) == 5


def test_timing_deck_runs_one_copy_on_its_step_lengths(tmp_path):
    lengths = {point: (1.0, 2.5, 4.0) for point in POINTS}
    lines = deck(LATCH_X1, SS, tmp_path / "cell.spice", MODELS, "timing", runs(LATCH_X1)[0], lengths).splitlines()
    assert lines[1:3] == list(MODELS)
    assert ".temp -55" in lines
    assert "ven_r0 EN_r0 0 pwl(0 0 {start_1} 0 {start_1+ramp_ns*1n} {vdd} {start_2} {vdd} {start_2+ramp_ns*1n} 0)" in lines
    assert not any(line.startswith(("xrun1", "xrun2", "xleak")) for line in lines)
    assert lines.count("reset") == len(SLEWS_NS) * len(LOADS_PF)
    assert "fsupply_vpwr0 0 qsupply0 vvpwr_r0 1" in lines and not any(line.startswith("fsupply_vgnd") for line in lines)

    # steps start at 1 ns and 3.5 ns, the run stops at 7.5 ns, and every step is 10 ps at most,
    # shorter where the truncation error of a charge of 1e-18 C asks for it
    assert "alterparam start_1=1e-09" in lines and "alterparam start_2=3.5e-09" in lines
    assert lines.count("tran 10p 7.5n") == len(SLEWS_NS) * len(LOADS_PF)
    assert ".option chgtol=1e-18 trtol=0.125" in lines
    assert 'echo "len_0_44_1 = 2.5e-09"' in lines

    # a 1.5 ns slew is a 2.5 ns ramp from rail to rail
    assert "alterparam ramp_ns=2.5" in lines and "alterparam load_pf=0.16" in lines


def test_scan_deck_writes_every_net(tmp_path):
    netlist = Path(__file__).parent / "cases" / "second" / "latch_x1.spice"
    lines = deck(LATCH_X1, SS, netlist, MODELS, "scan", runs(LATCH_X1)[1]).splitlines()
    assert ".ic v(xrun1.left)={vdd} v(xrun1.right)=0" in lines
    assert ".option method=gear" in lines and not any("chgtol" in line for line in lines)
    # 0.16 pF after a 2.5 ns ramp: steps of 2 (2.5 + 2 + 9.6) ns
    assert "alterparam start_1=2.82e-08" in lines and "tran 10p 56.4n 0 200p" in lines
    assert "alterparam start_1=4.093e-09" in lines and "tran 10p 8.186n 0 200p" in lines
    stretched = deck(LATCH_X1, SS, netlist, MODELS, "scan", runs(LATCH_X1)[1], stretch=2).splitlines()
    assert "alterparam start_1=8.186e-09" in stretched and "tran 10p 16.372n 0 200p" in stretched
    assert ("wrdata scan_44.txt v(Q_r1) v(QB_r1) v(xrun1.left) v(xrun1.right) "
            "v(xrun1.tail_left) v(xrun1.tail_right)") in lines
    with pytest.raises(CharacteriseError, match="cannot read the nets"):
        deck(LATCH_X1, SS, tmp_path / "cell.spice", MODELS, "scan", runs(LATCH_X1)[1])


def test_timing_deck_needs_a_copy_and_its_lengths(tmp_path):
    with pytest.raises(CharacteriseError, match="one run copy"):
        deck(LATCH_X1, SS, tmp_path / "cell.spice", MODELS, "scan")
    with pytest.raises(CharacteriseError, match="step lengths"):
        deck(LATCH_X1, SS, tmp_path / "cell.spice", MODELS, "timing", runs(LATCH_X1)[0])


def test_static_deck_holds_each_state(tmp_path):
    lines = deck(LATCH_X1, SS, tmp_path / "cell.spice", MODELS, "static").splitlines()
    assert ".nodeset v(xleak2.right)={vdd} v(xleak2.left)=0" in lines
    assert "let leak_0 = -(v(VPWR_l0)*i(vvpwr_l0) + v(VGND_l0)*i(vvgnd_l0) + v(EN_l0)*i(ven_l0))" in lines
    assert "op" in lines and not any(line.startswith("tran") for line in lines)


def test_unknown_part_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no deck part 'noise'"):
        deck(LATCH_X1, SS, tmp_path / "cell.spice", MODELS, "noise")


def test_pulse_deck_bisects_one_input_at_each_slew(tmp_path):
    text = deck(NANDSR_X1, TT, tmp_path / "cell.spice", MODELS, "pulse", pulse=0)
    assert ".ic v(xpulse0.right)={vdd} v(xpulse0.left)=0" in text
    assert "vr_n_p0 R_N_p0 0 {vdd}" in text
    assert "xpulse1" not in text
    assert text.count('echo "pulse_0_') == len(SLEWS_NS)
    assert pulse_widest(0.6) == pytest.approx(4.0)

    # each run ends 3 ns after its own pulse
    assert "let stop = (1 + $width + 1 + 3) * 1e-9" in text
    with pytest.raises(CharacteriseError, match="no pulsed input 2"):
        deck(NANDSR_X1, TT, tmp_path / "cell.spice", MODELS, "pulse", pulse=2)


def test_arcs_leave_out_the_race():
    result = figures(LATCH_X1, TT, latch_measures())
    assert set(result.delay) == {Arc("EN", False, "Q", False), Arc("EN", False, "QB", False)}


def test_delay_is_the_worst_instance():
    # EN falling drops Q in run 0 and run 2; the slower of the two is kept, in both orders
    for slow, fast in (("0_2", "2_1"), ("2_1", "0_2")):
        result = figures(LATCH_X1, TT, latch_measures(**{f"d_{slow}_q_00": 150e-12, f"d_{fast}_q_00": 120e-12}))
        assert result.delay[Arc("EN", False, "Q", False)][0][0] == pytest.approx(150e-12)
    assert result.transition[Arc("EN", False, "Q", False)][0][0] == pytest.approx(30e-12)


def test_energy_takes_off_standing_power():
    result = figures(LATCH_X1, TT, latch_measures())
    # 30 fJ less the reset state's 0.53 nW over the window; one output falls, so no load charge comes off
    expected = 30e-15 - 5.3e-10 * (ENERGY_SHARE * STEP_S + LEAD_NS * 1e-9)
    assert result.output_energy["Q", "EN", False][4][4] == pytest.approx(expected)


def mux_measures(**changes):
    """An arbstage_x1 run that follows its function, with round figures at every point."""
    from efmir.cells import ARBSTAGE_X1
    measures = {rest.measure: 2e-10 for rest in rests(ARBSTAGE_X1)}
    measures.update({rest.node_measure(pin): 1.8 * holds(ARBSTAGE_X1.functions[pin], rest.levels)
                     for rest in rests(ARBSTAGE_X1) for pin in ARBSTAGE_X1.outputs})
    for run in runs(ARBSTAGE_X1):
        for edge in edges(ARBSTAGE_X1, run):
            measures[f"q_{edge.name}"] = 7e-15
        for point in POINTS:
            for step, levels in enumerate(run.sequence):
                measures[f"len_{run.index}_{point}_{step}"] = STEP_S
                for pin in ARBSTAGE_X1.outputs:
                    volts = 1.8 * holds(ARBSTAGE_X1.functions[pin], levels)
                    for name in ("lv", "w0", "w1"):
                        measures[f"{name}_{run.index}_{step}_{pin.lower()}_{point}"] = volts
            for edge in edges(ARBSTAGE_X1, run):
                measures.update(mirror(edge.name, point, 80e-15))
                for pin in ("ya", "yb"):
                    measures[f"d_{edge.name}_{pin}_{point}"] = 100e-12
                    measures[f"tr_{edge.name}_{pin}_{point}"] = 40e-12
                    measures[f"tf_{edge.name}_{pin}_{point}"] = 30e-12
    measures.update(changes)
    return ARBSTAGE_X1, Measures(measures, set())


def test_energy_of_a_rising_output_takes_off_the_load_charge_it_drew():
    # A rising at step 1 drives YA up; at 40 fF the load charge is most of the supply's energy
    cell, measures = mux_measures()
    load = cell.loads[-1] * 1e-12
    result = figures(cell, TT, measures)
    standing = 2e-10 * (ENERGY_SHARE * STEP_S + LEAD_NS * 1e-9)
    assert result.output_energy["YA", "A", True][0][4] == pytest.approx(80e-15 - standing - load * 1.8 * 1.8)

    # a load still 10 mV short at the window's end has drawn that much less, in one of the arc's
    # instances (two in the sequence, one in a short run)
    cell, measures = mux_measures(w0_0_1_ya_04=1.79)
    result = figures(cell, TT, measures)
    full = 80e-15 - standing - load * 1.8 * 1.8
    short = 80e-15 - standing - load * 1.8 * 1.79
    assert result.output_energy["YA", "A", True][0][4] == pytest.approx((short + 2 * full) / 3)


def test_standing_power_follows_the_stored_value():
    # EN high with the right node high is the static copy held that way (leak_2)
    both = latch_measures(w0_0_1_right_00=0.0, w1_0_1_right_00=0.0, w0_0_1_left_00=0.0, w1_0_1_left_00=0.0)
    with pytest.raises(CharacteriseError, match="no storage node is high"):
        figures(LATCH_X1, TT, both)


def test_supply_energy_adds_what_the_mirror_resistor_drained():
    from efmir.characterise import Edge, supply_energy
    edge = Edge(0, "EN", False, 2, False)
    measures = Measures({"ea_0_2_44": -1.0, "eb_0_2_44": -1.0 - 30e-15 / (1.8 * MIRROR_F)}, set())
    drained = (-1.0 - 15e-15 / (1.8 * MIRROR_F)) / MIRROR_OHM * 9e-9
    assert supply_energy(measures, edge, "44", 9e-9, 1.8) == pytest.approx(30e-15 - 1.8 * drained)
    with pytest.raises(CharacteriseError, match="eb_0_2_44 was not printed"):
        supply_energy(Measures({"ea_0_2_44": -1.0}, set()), edge, "44", 9e-9, 1.8)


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
    with pytest.raises(CharacteriseError, match="has not settled"):
        figures(LATCH_X1, TT, latch_measures(lv_0_1_q_23=1.0))


def test_lost_stored_value_fails():
    with pytest.raises(CharacteriseError, match="lost its stored value"):
        figures(LATCH_X1, TT, latch_measures(node_2_left=1.8, node_2_right=0.0, node_2_q=0.0, node_2_qb=1.8))


def test_delay_past_the_step_fails():
    with pytest.raises(CharacteriseError, match="outside the step"):
        figures(LATCH_X1, TT, latch_measures(d_0_2_q_44=STEP_S * 1.01))


def test_negative_delay_within_the_half_ramp_is_kept():
    # at slew 0.6 ns the ramp lasts 1 ns, so the output may cross up to 0.5 ns before the input
    result = figures(LATCH_X1, TT, latch_measures(d_0_2_q_30=-0.49e-9, d_2_1_q_30=-0.495e-9))
    assert result.delay[Arc("EN", False, "Q", False)][3][0] == pytest.approx(-0.49e-9)
    with pytest.raises(CharacteriseError, match="outside the step"):
        figures(LATCH_X1, TT, latch_measures(d_0_2_q_30=-0.51e-9, d_2_1_q_30=-0.495e-9))


def test_one_slew_gives_one_point_tables():
    # at slew 0.6 ns alone the table is one point, and its half ramp is 0.5 ns
    cell = replace(LATCH_X1, loads=(0.06,))
    result = figures(cell, TT, latch_measures(d_0_2_q_00=-0.49e-9, d_2_1_q_00=-0.495e-9), (0.6,))
    assert result.delay[Arc("EN", False, "Q", False)] == [[pytest.approx(-0.49e-9)]]
    assert result.output_energy["Q", "EN", False] == [[pytest.approx(30e-15 - 5.3e-10 * (ENERGY_SHARE * STEP_S + LEAD_NS * 1e-9))]]
    with pytest.raises(CharacteriseError, match="outside the step"):
        figures(cell, TT, latch_measures(d_0_2_q_00=-0.49e-9, d_2_1_q_00=-0.495e-9), (0.05,))


def test_pulse_is_the_least_width_that_worked_with_a_guard():
    measures = latch_measures().found
    cell = replace(LATCH_X1, pulses={"EN": "left"})
    for row in range(len(SLEWS_NS)):
        measures[f"reach_0_{row}"] = 0.0
        measures[f"pulse_0_{row}"] = 0.2 + row
    result = figures(cell, TT, Measures(measures, set()))
    assert result.pulse["EN"][2] == pytest.approx(2.2e-9 * PULSE_GUARD)


def test_pulse_without_a_bracket_fails():
    measures = latch_measures().found
    cell = replace(LATCH_X1, pulses={"EN": "left"})
    for row in range(len(SLEWS_NS)):
        measures[f"reach_0_{row}"] = 1.8 if row == 3 else 0.0
        measures[f"pulse_0_{row}"] = 0.2
    with pytest.raises(CharacteriseError, match="no bracket"):
        figures(cell, TT, Measures(measures, set()))


LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
leak_0 = 5.300641e-10
q_0_1              =  -8.83516e-15 from=  1.00000e-08 to=  1.50000e-08
pulse_0_1 = 2.5E-01
"""


def test_measures_are_read():
    found, failed = read_measures(LOG)
    assert found == {"leak_0": 5.300641e-10, "q_0_1": -8.83516e-15, "pulse_0_1": 0.25}
    assert failed == set()


def test_missing_measure_fails():
    with pytest.raises(CharacteriseError, match="q_0_2 was not printed"):
        Measures(*read_measures(LOG))["q_0_2"]


def test_failed_measure_fails():
    log = LOG + "Error: measure  q_0_2  integ : out of interval\n meas tran q_0_2 integ i(ven) from=20n to=25n failed!\n"
    with pytest.raises(CharacteriseError, match="measure q_0_2 failed"):
        Measures(*read_measures(log))["q_0_2"]


def test_garbled_value_fails():
    with pytest.raises(CharacteriseError, match="no number"):
        read_measures(LOG.replace("5.300641e-10", "5.3x-10"))


def test_ngspice_error_fails():
    with pytest.raises(CharacteriseError, match="Timestep too small"):
        read_measures(LOG + "doAnalyses: TRAN:  Timestep too small\n")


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


def test_function_check_passes_a_latch_that_resets_and_resolves():
    figures(LATCH_X1, TT, latch_measures())


@pytest.mark.parametrize("changes, message", [
    ({"lv_0_0_q_00": 1.8}, "where the function gives"),
    ({"lv_0_1_qb_12": 1.8}, "not one high and one low"),
    ({"lv_0_1_q_44": 0.0}, "not one high and one low"),
    ({"lv_1_0_qb_00": 0.0}, "starts with left high"),
    ({"lv_2_1_q_31": 1.8}, "where the function gives"),
])
def test_function_check_fails_a_latch_that_misbehaves(changes, message):
    with pytest.raises(CharacteriseError, match=message):
        figures(LATCH_X1, TT, latch_measures(**changes))


def test_function_check_follows_set_and_reset():
    run = Run(0, ({"S_N": 1, "R_N": 0}, {"S_N": 1, "R_N": 1}, {"S_N": 0, "R_N": 1}, {"S_N": 0, "R_N": 0}), None)
    good = [{"Q": 0, "QN": 1}, {"Q": 0, "QN": 1}, {"Q": 1, "QN": 0}, {"Q": 0, "QN": 0}]
    check_function(NANDSR_X1, run, good, "00")
    for step, wrong in ((1, {"Q": 1, "QN": 0}), (2, {"Q": 0, "QN": 1}), (3, {"Q": 1, "QN": 0})):
        levels = list(good)
        levels[step] = wrong
        with pytest.raises(CharacteriseError, match=f"at step {step}"):
            check_function(NANDSR_X1, run, levels, "00")


def test_expressions_are_evaluated_and_garbage_refused():
    assert holds("!S_N & !R_N", {"S_N": 0, "R_N": 0})
    assert not holds("!S_N & !R_N", {"S_N": 1, "R_N": 0})
    assert holds("(EN | !EN)", {"EN": 1})
    with pytest.raises(CharacteriseError, match="cannot evaluate"):
        holds("!EN_N", {"EN": 1})
    with pytest.raises(CharacteriseError, match="cannot evaluate"):
        holds("__import__('os')", {"EN": 1})


def test_logic_check_follows_the_mux_function():
    from efmir.cells import ARBSTAGE_X1
    from efmir.characterise import check_logic
    run = runs(ARBSTAGE_X1)[0]
    good = [{"YA": int(holds(ARBSTAGE_X1.functions["YA"], levels)), "YB": int(holds(ARBSTAGE_X1.functions["YB"], levels))}
            for levels in run.sequence]
    check_logic(ARBSTAGE_X1, run, good, "00")
    assert good[6] == {"YA": 0, "YB": 1}
    bad = list(good)
    bad[6] = {"YA": 1, "YB": 0}
    with pytest.raises(CharacteriseError, match="at step 6"):
        check_logic(ARBSTAGE_X1, run, bad, "00")


def test_mux_sequence_shows_every_arc_and_state():
    from efmir.cells import ARBSTAGE_X1
    every, _ = schedule(ARBSTAGE_X1)
    seen = {(edge.pin, edge.rising) for edge in every}
    assert seen == {(pin, rising) for pin in "ABC" for rising in (True, False)}
    assert len(rests(ARBSTAGE_X1)) == 8



def test_mux_c_edges_are_also_taken_after_a_data_input_rose_from_dc():
    from efmir.cells import ARBSTAGE_X1
    short = runs(ARBSTAGE_X1)[1:]
    assert [run.index for run in short] == [1, 2, 3, 4] and all(run.high is None for run in short)
    taken = {(tuple(run.sequence[0].values()), edges(ARBSTAGE_X1, run)[0].pin, edges(ARBSTAGE_X1, run)[1].pin,
              edges(ARBSTAGE_X1, run)[1].rising) for run in short}
    assert taken == {((0, 0, 1), "A", "C", False), ((0, 0, 1), "B", "C", False),
                     ((0, 0, 0), "A", "C", True), ((0, 0, 0), "B", "C", True)}


@pytest.mark.parametrize("run, message", [
    (({"A": 0, "B": 0, "C": 1},), "short run 0 has no edge"),
    (({"A": 0, "B": 0, "C": 1}, {"A": 1, "C": 1}), "short run 0, vector 1 sets"),
])
def test_short_run_that_cannot_be_run_fails(run, message):
    from dataclasses import replace
    from efmir.cells import ARBSTAGE_X1
    with pytest.raises(CharacteriseError, match=message):
        runs(replace(ARBSTAGE_X1, still_runs=(run,)))


# step lengths from the scan

def scan_rows(deviation: float, at_ns: float, step_ns: float = 30.0) -> list[list[float]]:
    """Two scan steps of one node that ends each at 1.8 V, off by deviation at at_ns into step 1."""
    rows = []
    for step in range(2):
        for tenth in range(0, int(step_ns * 10)):
            time_ns = step * step_ns + tenth / 10
            value = 1.8 + (deviation if step == 1 and abs(tenth / 10 - at_ns) < 1e-9 else 0.0)
            rows.append([time_ns * 1e-9, value])
    return rows


def times(rows, banded=None) -> list[float]:
    return [settle for settle, _ in settle_times(rows, 2 if len(rows) > 300 else 1, 30.0, 1.8, "case", banded)]


def test_settle_time_is_the_sample_after_the_last_one_outside_the_band():
    band = SETTLE_SHARE * 1.8
    assert times(scan_rows(band * 1.01, 4.0)) == pytest.approx([0.0, 4.1])
    assert times(scan_rows(-band * 1.01, 4.0)) == pytest.approx([0.0, 4.1])
    assert times(scan_rows(band * 0.99, 4.0)) == pytest.approx([0.0, 0.0])


def test_an_inner_net_settles_once_it_moves_slower_than_the_band_a_ns():
    # 0.1 ns samples: a drift of 1.7 mV a sample is under 18 mV/ns, 1.9 mV is over
    band = SETTLE_SHARE * 1.8
    rows = [[tenth * 1e-10, 1.8, 1.0 + tenth * band * 0.1 * 0.95] for tenth in range(300)]
    assert times(rows, [True, False]) == [0.0]
    rows = [[tenth * 1e-10, 1.8, 1.0 + (tenth * band * 0.1 * 1.05 if tenth < 40 else 0.0)] for tenth in range(300)]
    assert times(rows, [True, False]) == pytest.approx([4.0])
    assert times(rows, [True, True]) == pytest.approx([4.0])


def test_a_step_is_quiet_when_no_banded_node_moves_half_a_supply():
    rows = [[tenth * 1e-10, 1.8 if tenth < 20 else 0.0, 1.8] for tenth in range(300)]
    assert settle_times(rows, 1, 30.0, 1.8, "case")[0][1] is False
    rows = [[tenth * 1e-10, 1.8 if tenth < 20 else 0.91, 1.8] for tenth in range(300)]
    assert settle_times(rows, 1, 30.0, 1.8, "case", [True, True])[0][1] is True
    assert settle_times(rows, 1, 30.0, 1.8, "case", [False, True])[0][1] is True


def test_a_cell_still_moving_past_half_the_scan_step_fails():
    settle_times(scan_rows(0.5, 14.8), 2, 30.0, 1.8, "case")
    with pytest.raises(CharacteriseError, match="still moving"):
        settle_times(scan_rows(0.5, 15.0), 2, 30.0, 1.8, "case")


def test_a_scan_step_without_time_points_fails():
    with pytest.raises(CharacteriseError, match="step 2 has 0 time points"):
        settle_times(scan_rows(0.0, 1.0), 3, 30.0, 1.8, "case")


def test_step_length_covers_the_ramp_and_the_settling_on_the_grid():
    assert step_length(1.0, 0.0) == pytest.approx(1.6)
    assert step_length(0.0, 2.5) == pytest.approx(2.8)
    assert step_length(2.0, 2.5) == pytest.approx(2.9)
    assert step_length(2.001, 0.0) == pytest.approx(3.0)


@pytest.mark.parametrize("text, message", [
    ("", "holds no scan"),
    (" time v(q)\n 0 1.8\n 1e-9 1.8 0\n", "3 fields, not 2"),
    (" time v(q)\n 0 1.8\n 1e-9 1.8x\n", "no number"),
    (" v(q) time\n 0 1.8\n 1e-9 1.8\n", "time column"),
])
def test_garbled_scan_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        read_scan(text, "case")


def test_scan_is_read_by_name():
    names, rows = read_scan(" time v(q)\n 0 1.8\n 1e-9 1.7\n", "case")
    assert names == ["time", "v(q)"] and rows == [[0.0, 1.8], [1e-9, 1.7]]


def test_a_node_moving_in_the_last_tenth_of_a_step_fails():
    band = SETTLE_SHARE * 1.8
    figures(LATCH_X1, TT, latch_measures(w0_0_0_q_21=-band * 0.99))
    with pytest.raises(CharacteriseError, match="too short for the energy"):
        figures(LATCH_X1, TT, latch_measures(w0_0_0_q_21=-band * 1.01))
    with pytest.raises(CharacteriseError, match="too short for the energy"):
        figures(LATCH_X1, TT, latch_measures(w0_1_0_left_21=1.8 + band * 1.01))


def test_step_lengths_must_be_printed_and_sane():
    with pytest.raises(CharacteriseError, match="len_0_13_2 was not printed"):
        measures = latch_measures().found
        del measures["len_0_13_2"]
        figures(LATCH_X1, TT, Measures(measures, set()))
    with pytest.raises(CharacteriseError, match="outside 0 to 1 us"):
        figures(LATCH_X1, TT, latch_measures(len_2_13_1=0.0))


def test_the_steps_still_moving_are_found_for_a_second_run():
    from efmir.characterise import moving_steps
    band = SETTLE_SHARE * 1.8
    run = runs(LATCH_X1)[0]
    assert moving_steps(LATCH_X1, TT, latch_measures(), run) == set()
    measures = latch_measures(w0_0_1_q_32=1.8 - band * 1.01, w0_0_2_left_14=1.8 + band * 0.99)
    assert moving_steps(LATCH_X1, TT, measures, run) == {("32", 1)}
