import math
from pathlib import Path

import pytest

from efmir import delay_bound
from efmir.cells import ARBSTAGE_X1, NANDSR_X1
from efmir.characterise import SLEWS_NS, Arc, CharacteriseError, Figures, Measures, deck, moving_steps, parts, runs, watched
from efmir.corners import Corner
from efmir.delay_bound import (INV_1_A_PF, LOAD_PF, SLEW_NS, SLOW_CORNERS, ArcKey, DelayBoundError, arc_delays, bound,
                               judge, load_corners, single_point)

NETLIST = Path(__file__).parent / "cases" / "delay_bound" / "efmir_nandsr_x1.spice"
MODELS = (".param MC_MM_SWITCH=0", ".include \"/kit/models.spice\"")
COLD, HOT = SLOW_CORNERS
SS = Corner(COLD, "ss", 1.62, -55)

SET = ArcKey("S_N", "Q", "rise")
RESET = ArcKey("R_N", "QN", "rise")
CLEAR = ArcKey("R_N", "Q", "fall")


def initial():
    return {COLD: {SET: 478e-12, RESET: 470e-12, CLEAR: 313e-12},
            HOT: {SET: 389e-12, RESET: 395e-12, CLEAR: 284e-12}}


def reversed_table(table: dict) -> dict:
    return {name: dict(reversed(list(delays.items()))) for name, delays in reversed(list(table.items()))}


# fixed point

def test_load_is_four_inverter_inputs():
    assert INV_1_A_PF == 0.00295
    assert LOAD_PF == pytest.approx(0.0118)
    assert SLEW_NS == SLEWS_NS[1] == 0.05


def test_slow_corners_come_from_the_specification():
    corners = {corner.name: corner for corner in load_corners()}
    assert list(corners) == list(SLOW_CORNERS)
    assert (corners[COLD].process, corners[COLD].vdd, corners[COLD].temp) == ("ss", 1.62, -55)
    assert (corners[HOT].process, corners[HOT].vdd, corners[HOT].temp) == ("ss", 1.62, 125)


# bound

@pytest.mark.parametrize("order", [dict, reversed_table])
def test_bound_is_the_worst_arc_of_both_conditions(order):
    limit = bound(order(initial()))
    assert (limit.delay, limit.arc, limit.condition) == (478e-12, SET, COLD)
    assert limit.arcs == {SET, RESET, CLEAR}


@pytest.mark.parametrize("order", [dict, reversed_table])
def test_bound_can_come_from_the_hot_condition(order):
    table = initial()
    table[HOT][RESET] = 481e-12
    limit = bound(order(table))
    assert (limit.delay, limit.arc, limit.condition) == (481e-12, RESET, HOT)


def test_initial_arcs_must_match_at_both_conditions():
    table = initial()
    del table[HOT][CLEAR]
    with pytest.raises(DelayBoundError, match="differ in R_N to Q fall"):
        bound(table)


def test_initial_worst_must_be_a_positive_delay():
    table = {name: {arc: -1e-12 for arc in delays} for name, delays in initial().items()}
    with pytest.raises(DelayBoundError, match="worst arc"):
        bound(table)


# judge

def test_candidate_at_the_bound_is_accepted():
    limit = bound(initial())
    candidate = initial()
    candidate[HOT][RESET] = limit.delay
    verdict = judge(candidate, limit)
    assert verdict.accepted and verdict.margin == 0


def test_candidate_just_inside_is_accepted():
    limit = bound(initial())
    candidate = initial()
    candidate[COLD][SET] = math.nextafter(limit.delay, 0)
    verdict = judge(candidate, limit)
    assert verdict.accepted and verdict.margin > 0
    assert (verdict.arc, verdict.condition) == (SET, COLD)


@pytest.mark.parametrize("condition", SLOW_CORNERS)
def test_candidate_just_past_is_rejected_at_either_condition(condition):
    limit = bound(initial())
    candidate = initial()
    candidate[condition][CLEAR] = math.nextafter(limit.delay, 1)
    verdict = judge(candidate, limit)
    assert not verdict.accepted and verdict.margin < 0
    assert (verdict.arc, verdict.condition, verdict.bound) == (CLEAR, condition, limit.delay)


@pytest.mark.parametrize("order", [dict, reversed_table])
def test_candidate_reports_its_worst_arc(order):
    limit = bound(initial())
    candidate = {COLD: {SET: 400e-12, RESET: 500e-12, CLEAR: 300e-12},
                 HOT: {SET: 510e-12, RESET: 350e-12, CLEAR: 280e-12}}
    verdict = judge(order(candidate), limit)
    assert not verdict.accepted
    assert (verdict.delay, verdict.arc, verdict.condition) == (510e-12, SET, HOT)


def test_a_missing_arc_raises():
    limit = bound(initial())
    candidate = initial()
    del candidate[HOT][CLEAR]
    with pytest.raises(DelayBoundError, match="missing R_N to Q fall"):
        judge(candidate, limit)


def test_an_unexpected_arc_raises():
    limit = bound(initial())
    candidate = initial()
    candidate[COLD][ArcKey("S_N", "QN", "fall")] = 100e-12
    with pytest.raises(DelayBoundError, match="unexpected S_N to QN fall"):
        judge(candidate, limit)


@pytest.mark.parametrize("check", ["bound", "judge"])
def test_a_missing_condition_raises(check):
    table = initial()
    del table[HOT]
    with pytest.raises(DelayBoundError, match="conditions are ss_n55C_1v62, not"):
        bound(table) if check == "bound" else judge(table, bound(initial()))


def test_another_condition_raises():
    table = initial()
    table["tt_025C_1v80"] = table[HOT]
    with pytest.raises(DelayBoundError, match="conditions are"):
        judge(table, bound(initial()))


@pytest.mark.parametrize("value", [math.nan, math.inf, "478p", None, True])
@pytest.mark.parametrize("check", ["bound", "judge"])
def test_a_garbled_delay_raises(check, value):
    table = initial()
    table[HOT][RESET] = value
    with pytest.raises(DelayBoundError, match="R_N to QN rise at ss_125C_1v62 has the delay"):
        bound(table) if check == "bound" else judge(table, bound(initial()))


def test_a_condition_with_no_arcs_raises():
    table = initial()
    table[COLD] = {}
    with pytest.raises(DelayBoundError, match="no arcs at ss_n55C_1v62"):
        judge(table, bound(initial()))


# narrowed characteriser call

def test_single_point_runs_only_the_timing_parts():
    single = single_point(NANDSR_X1)
    assert single.loads == (LOAD_PF,) and single.pulses == {}
    assert parts(single) == list(delay_bound.PARTS)
    assert NANDSR_X1.loads != single.loads and NANDSR_X1.pulses


def test_scan_deck_holds_one_slew_and_one_load():
    single = single_point(NANDSR_X1)
    lines = deck(single, SS, NETLIST, MODELS, "scan", runs(single)[0], slews=(SLEW_NS,)).splitlines()
    assert lines.count("reset") == 1
    assert [line for line in lines if line.startswith("alterparam ramp_ns")] == ["alterparam ramp_ns=0.0833333"]
    assert [line for line in lines if line.startswith("alterparam load_pf")] == ["alterparam load_pf=0.0118"]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["scan_00.txt"]

    # the schematic's quoted device parameters are no nets
    probes = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert probes == ["v(Q_r0)", "v(QN_r0)", "v(xrun0.left)", "v(xrun0.right)", "v(xrun0.mid_left)", "v(xrun0.mid_right)"]


def test_timing_deck_holds_one_slew_and_one_load():
    single = single_point(NANDSR_X1)
    run = runs(single)[0]
    lengths = {"00": (2.0,) * len(run.sequence)}
    lines = deck(single, SS, NETLIST, MODELS, "timing", run, lengths, slews=(SLEW_NS,)).splitlines()
    assert lines.count("reset") == 1 and lines.count(f"tran 10p {2.0 * len(run.sequence):g}n") == 1
    assert "alterparam ramp_ns=0.0833333" in lines and "alterparam load_pf=0.0118" in lines
    delays = [line.split()[2] for line in lines if line.startswith("meas tran d_")]
    assert delays and all(name.endswith("_00") for name in delays)


def test_settling_is_checked_at_the_one_point():
    single = single_point(NANDSR_X1)
    run = runs(single)[0]
    found = {f"{window}_{run.index}_{step}_{name}_00": 0.0
             for window in ("w0", "w1") for step in range(len(run.sequence)) for name, _ in watched(single, run)}
    assert moving_steps(single, SS, Measures(found, set()), run, (SLEW_NS,)) == set()
    with pytest.raises(CharacteriseError, match="was not printed"):
        moving_steps(single, SS, Measures(found, set()), run)


def test_arc_delays_run_the_timing_parts_at_the_point(monkeypatch, tmp_path):
    calls = []

    def measure(cell, corner, netlist, folder, part, kit, slews):
        calls.append((cell.loads, cell.pulses, part, slews, Path(folder).name))
        return {}, set()

    def combine(cell, corner, results, slews):
        # C moves YA up from both of its edges; the slower one is the arc
        return Figures(cell, corner, delay={Arc("C", True, "YA", True): [[120e-12]], Arc("C", False, "YA", True): [[150e-12]],
                                            Arc("A", True, "YA", True): [[90e-12]], Arc("A", False, "YA", False): [[80e-12]]})

    monkeypatch.setattr(delay_bound, "measure", measure)
    monkeypatch.setattr(delay_bound, "combine", combine)
    delays = arc_delays(ARBSTAGE_X1, SS, NETLIST, tmp_path)
    assert calls == [((LOAD_PF,), {}, "static", (SLEW_NS,), "static"), ((LOAD_PF,), {}, "timing", (SLEW_NS,), "timing")]
    assert delays == {ArcKey("C", "YA", "rise"): 150e-12, ArcKey("A", "YA", "rise"): 90e-12,
                      ArcKey("A", "YA", "fall"): 80e-12}
