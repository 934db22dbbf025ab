import importlib.util
import math
import sys
from pathlib import Path

import pytest

from efmir.reference import Table

CHECKS = Path(__file__).resolve().parent.parent / "benches" / "checks"
CASES = Path(__file__).resolve().parent / "cases" / "second"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CHECKS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


offset = load("offset_sigma")
tau = load("resolution_tau")
CheckError = offset.CheckError


# Limits

@pytest.mark.parametrize("hand, measured, inside", [
    (2.69 * 0.671, 2.69, True),
    (2.69 * 0.669, 2.69, False),
    (2.69 * 1.499, 2.69, True),
    (2.69 * 1.501, 2.69, False),
])
def test_ratio_limits(hand, measured, inside):
    assert offset.agrees(hand / measured) is inside


# resolution.json

def test_case_file_is_read():
    path = CASES / "resolution.json"
    assert offset.read_result(path, "efmir_latch_x1", "tt_025C_1v80", "sigma_ua") == 2.69
    assert offset.read_result(path, "efmir_nandsr_x1", "tt_025C_1v80", "tau_ns") == 0.06
    assert offset.instances(path, "efmir_latch_x1", "tt_025C_1v80") == 64


def test_missing_results_fail(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        offset.read_result(tmp_path / "resolution.json", "efmir_latch_x1", "tt_025C_1v80", "sigma_ua")


def test_garbled_results_fail():
    with pytest.raises(CheckError, match="is garbled"):
        offset.read_result(CASES / "garbled.json", "efmir_latch_x1", "tt_025C_1v80", "sigma_ua")


def test_figure_that_is_no_number_fails():
    with pytest.raises(CheckError, match="no positive number"):
        offset.read_result(CASES / "text_sigma.json", "efmir_latch_x1", "tt_025C_1v80", "sigma_ua")


def test_absent_cell_and_field_fail():
    with pytest.raises(CheckError, match="has no efmir_arbiter_x1"):
        offset.read_result(CASES / "resolution.json", "efmir_arbiter_x1", "tt_025C_1v80", "sigma_ua")
    with pytest.raises(CheckError, match="has no spread_ua"):
        offset.read_result(CASES / "resolution.json", "efmir_latch_x1", "tt_025C_1v80", "spread_ua")


# Kit mismatch

@pytest.mark.parametrize("kind, width, expected_mv, within_mv", [
    ("nfet_01v8", 0.42, 55.0, 0.5),
    ("nfet_01v8", 0.84, 24.0, 0.5),
    ("pfet_01v8", 0.42, 23.0, 0.5),
    ("pfet_01v8", 0.84, 16.5, 0.1),
])
def test_vth_sigma_matches_the_mismatch_samples(kind, width, expected_mv, within_mv):
    constant = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}[kind]
    assert offset.vth_sigma(kind, width, 0.15, constant) * 1e3 == pytest.approx(expected_mv, abs=within_mv)


def test_unknown_device_kind_fails():
    with pytest.raises(CheckError, match="nfet_01v8_lvt"):
        offset.vth_sigma("nfet_01v8_lvt", 0.42, 0.15, 5.456e-3)


def test_changed_kit_term_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_global.spice").write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    (tmp_path / "continuous" / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__pfet_01v8 d g s b mult=1\n"
        "+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_01v8*AGAUSS(0,1.0,1)/sqrt(l*w)}\n.model pshort_model.1 pmos\n")
    with pytest.raises(CheckError, match="not the one this check was written for"):
        offset.matching(tmp_path, "pfet_01v8")


# Devices and their share

def test_latch_devices_on_the_storage_nodes():
    devices = offset.read_devices((CASES / "latch_x1.spice").read_text(), "efmir_latch_x1")
    found = {term.device.name: term for term in offset.terms(devices)}
    assert sorted(found) == ["x0", "x1", "x10", "x11", "x12", "x3", "x7", "x8", "x9"]
    assert found["x8"].partner.name == "x3" and found["x3"].below
    assert found["x7"].share == 1.0 and found["x10"].share == 0.5
    assert (found["x8"].device.width, found["x8"].device.length) == (0.5, 0.15)


def test_stack_sees_each_device_through_the_other():
    upper = offset.Device("x8", "nfet_01v8", "left", "right", "tail_left", 0.5, 0.15)
    lower = offset.Device("x3", "nfet_01v8", "tail_left", "en", "vgnd", 0.5, 0.15)
    points = {"x8": offset.Point(gm=80e-6, gds=4e-6, gmbs=16e-6), "x3": offset.Point(gm=4e-6, gds=620e-6, gmbs=0.0)}
    assert offset.effective_gm(offset.Term(upper, 0.5, lower), points) == pytest.approx(80e-6 * 620 / 720)
    assert offset.effective_gm(offset.Term(lower, 0.5, upper, below=True), points) == pytest.approx(4e-6 * 100 / 720)


def test_hand_sigma_adds_in_quadrature():
    assert offset.hand_sigma([3e-6, 4e-6]) == pytest.approx(5e-6)


def test_printed_values_are_read_and_infinite_ones_fail():
    assert offset.printed("v(x1.left) = 8.359466e-01\nNo. of Data Rows : 1\n") == {"v(x1.left)": 0.8359466}
    with pytest.raises(CheckError):
        offset.printed("@m.x1.x8.msky130_fd_pr__nfet_01v8[gm] = inf\n")


# Tau

def test_fit_finds_one_slope_under_two_intercepts():
    points = [(side, x, t0 + 0.068 * x) for side, t0 in (("left falls", 0.23), ("right falls", 1.4))
              for x in (1.3, 3.6, 5.9, 8.2)]
    slope, intercepts = tau.fit(points)
    assert slope == pytest.approx(0.068)
    assert intercepts == pytest.approx({"left falls": 0.23, "right falls": 1.4})


@pytest.mark.parametrize("slopes, straight", [([0.068, 0.0815], True), ([0.068, 0.0817], False), ([0.068, 0.0545], True),
                                              ([0.068, 0.0543], False)])
def test_local_slopes_must_stay_near_tau(slopes, straight):
    assert tau.straight(slopes, 0.068) is straight


def test_output_plateau_bends_the_slope():
    points = [("right falls", x, t) for x, t in ((1.313, 0.2024), (3.616, 0.2608), (5.918, 0.2897), (8.221, 0.2955))]
    slope, _ = tau.fit(points)
    assert not tau.straight([each[-1] for each in tau.local_slopes(points)], slope)


def test_balance_is_read_from_both_stages():
    text = "coarse -2.25098E-07 -2.24121E-07\nfine -2.25098E-07 2.26021E-10 2.26081E-10\n"
    assert tau.read_balance(text) == pytest.approx(-2.25098e-07 + 2.26051e-10)


def test_balance_on_the_bracket_fails():
    with pytest.raises(CheckError, match="outside"):
        tau.read_balance("coarse 3.19990E-05 3.2e-05\nfine 3.19990E-05 0 1E-10\n")


def test_incomplete_bisection_fails():
    with pytest.raises(CheckError, match="no complete bisection"):
        tau.read_balance("coarse -2.25098E-07 -2.24121E-07\n")
    with pytest.raises(CheckError, match="cannot read"):
        tau.read_balance("coarse -2.25098E-07 nan?\nfine 0 0 1\n")


def test_crossing_is_interpolated_and_rising_only():
    assert tau.crossing([0, 1, 2], [0.0, 1.0, 2.0], 1.5) == pytest.approx(1.5)
    assert tau.crossing([0, 1, 2], [2.0, 1.0, 0.0], 1.5) is None


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text("0 0 0 1.8\n1e-12 0 1e-12\n")
    with pytest.raises(CheckError, match="holds 3 fields"):
        tau.read_wave(path, 2)
    path.write_text("0 0 0 x\n")
    with pytest.raises(CheckError, match="cannot read"):
        tau.read_wave(path, 2)
    with pytest.raises(CheckError, match="cannot read"):
        tau.read_wave(path.with_name("absent.txt"), 2)


# Chain sigma

chain = load("chain_sigma")


@pytest.mark.parametrize("estimate, measured, inside", [
    (9.31 * 0.671, 9.31, True),
    (9.31 * 0.669, 9.31, False),
    (9.31 * 1.499, 9.31, True),
    (9.31 * 1.501, 9.31, False),
])
def test_chain_ratio_limits(estimate, measured, inside):
    assert chain.agrees(estimate / measured) is inside


def test_parts_add_in_quadrature():
    assert chain.estimate(6.0, 4.0) == pytest.approx(math.sqrt(2 * 36 + 16))
    assert chain.estimate(6.0, 4.0, stages=4) == pytest.approx(math.sqrt(4 * 36 + 16))


def test_arbiter_offset_as_a_time():
    slope = chain.sensitivity([0.9985, -0.8726], (-2.0, 2.0))
    assert slope == pytest.approx(-1.8711 / 4)
    assert chain.arbiter_time(1.8642, slope) == pytest.approx(1.8642 * 4 / 1.8711)


def test_sensitivity_of_the_wrong_sign_fails():
    with pytest.raises(CheckError, match="not toward the left node"):
        chain.sensitivity([-0.8726, 0.9985], (-2.0, 2.0))
    with pytest.raises(CheckError, match="two different skews"):
        chain.sensitivity([0.9985, -0.8726], (2.0, 2.0))


def test_arbiter_fit_is_read():
    fit = chain.read_fit(CASES / "arbiter.json")
    assert (fit.sigma_ua, fit.mean_ua, fit.lines, fit.resolution_ns) == (1.8642, -0.1477, 8, 3.1715)
    assert chain.read_fit(CASES / "arbiter.json", "ss_n55C_1v62").tau_ns == 0.214


def test_arbiter_fit_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CheckError, match="has no efmir_arbiter_x1 at tt_025C_1v80"):
        chain.read_fit(CASES / "resolution.json")
    with pytest.raises(CheckError, match="has no efmir_arbiter_x1 at ff_n55C_1v98"):
        chain.read_fit(CASES / "arbiter.json", "ff_n55C_1v98")
    with pytest.raises(CheckError, match="is garbled"):
        chain.read_fit(CASES / "garbled.json")
    with pytest.raises(CheckError, match="is missing"):
        chain.read_fit(tmp_path / "resolution.json")


def test_arbiter_fit_without_a_number_fails(tmp_path):
    text = (CASES / "arbiter.json").read_text()
    path = tmp_path / "resolution.json"
    path.write_text(text.replace('"mean_ua": -0.1477', '"mean_ua": "-0.15 uA"'))
    with pytest.raises(CheckError, match="mean_ua"):
        chain.read_fit(path)
    path.write_text(text.replace('"settle_ns": 2.1589, ', ""))
    with pytest.raises(CheckError, match="has no settle_ns"):
        chain.read_fit(path)
    path.write_text(text.replace('"lines": 8, "load_pf": 0.04, "mean_ua": -0.1477', '"lines": 7.5, "load_pf": 0.04, "mean_ua": -0.1477'))
    with pytest.raises(CheckError, match="7.5 lines"):
        chain.read_fit(path)


STAGES_PRINTED = "stage 0 3.83891E-10 3.86832E-10\nNo. of Data Rows : 263\nstage 1 3.81786E-10 3.81203E-10\n"


def test_stage_lines_are_read():
    rows = chain.read_marked(STAGES_PRINTED, "stage", 2, 2)
    assert chain.stage_differences(rows) == pytest.approx([-2.941, 0.583])


@pytest.mark.parametrize("text, message", [
    ("stage 0 3.83891E-10 3.86832E-10\n", "no stage line for 1"),
    (STAGES_PRINTED.replace("3.81203E-10", "$&tb"), "cannot read"),
    (STAGES_PRINTED.replace(" 3.81203E-10", ""), "no 2 finite numbers"),
    (STAGES_PRINTED.replace("3.81203E-10", "nan"), "no 2 finite numbers"),
    (STAGES_PRINTED + "stage 1 3.8E-10 3.8E-10\n", "two stage lines"),
    (STAGES_PRINTED + "stage 2 3.8E-10 3.8E-10\n", "past the 2"),
])
def test_missing_or_garbled_stage_line_fails(text, message):
    with pytest.raises(CheckError, match=message):
        chain.read_marked(text, "stage", 2, 2)


def test_output_before_its_input_fails():
    with pytest.raises(CheckError, match="before its input edge"):
        chain.stage_differences([[1.5e-10, 3.8e-10]])


def test_balance_is_read_from_its_bin():
    rows = chain.read_marked("skew 0 9.98047E-07 9.76562E-10\nskew 1 -8.73047E-07 9.76562E-10\n", "skew", 2, 2)
    assert [chain.balance_ua(*row) for row in rows] == pytest.approx([0.998535, -0.872559], abs=1e-6)


def test_balance_off_its_grid_or_on_the_bracket_fails():
    with pytest.raises(CheckError, match="not on one step"):
        chain.balance_ua(9.98047e-07, 1.953125e-09)
    with pytest.raises(CheckError, match="outside"):
        chain.balance_ua(3.2e-05 - 9.765625e-10, 9.765625e-10)


def test_lone_stage_comes_ahead_of_its_load():
    deck = chain.stage_deck(Path("stage.spice"), chain.Conditions("tt_025C_1v80", (".param x=1",), 25, 1.8), [1, 2])
    lines = deck.splitlines()
    assert lines.index(next(line for line in lines if line.startswith("xstage"))) < \
        lines.index(next(line for line in lines if line.startswith("xload")))
    assert "xstage in in 0 ya yb vpwr 0 efmir_arbstage_x1" in lines
    assert [line for line in lines if line.startswith("setseed")] == ["setseed 1", "setseed 2"]


# arbiter_x1 under unequal output loads

split = load("arbiter_split")


@pytest.mark.parametrize("ours, table, inside", [
    (0.4 * 1.0499, 0.4, True),
    (0.4 * 1.0501, 0.4, False),
    (0.4 * 0.9501, 0.4, True),
    (0.4 * 0.9499, 0.4, False),
    (0.0300 + 0.00199, 0.0300, True),
    (0.0300 + 0.00201, 0.0300, False),
])
def test_split_allowance(ours, table, inside):
    assert split.within(ours, table) is inside


@pytest.mark.parametrize("figures", [{"hand-over": 0.6, "reset": 0.5}, {"reset": 0.6, "hand-over": 0.5}])
def test_split_keeps_the_slower_state(figures):
    assert split.slowest(figures) == 0.6


def test_split_needs_both_states():
    with pytest.raises(split.CheckError, match="states"):
        split.slowest({"reset": 0.5})


def split_output(delay="1.5e-10", slew="4.0e-11", before="1.79", after="0.001"):
    lines = []
    for point in ("00", "01"):
        lines += [f"before_{point}            =  {before}", f"after_{point}             =  {after}",
                  f"delay_{point}             =  {delay}", f"slew_{point}              =  {slew}"]
    return "\n".join(lines)


def test_split_measures_are_read():
    values = split.read_values(split_output(), ["00", "01"], 1.8, "case")
    assert values["01"] == pytest.approx((0.15, 0.04))


@pytest.mark.parametrize("text, message", [
    ("", "no measure"),
    (split_output(delay="failed"), "not a number"),
    (split_output(after="1.2"), "not high to low"),
    (split_output(before="0.5"), "not high to low"),
    (split_output(delay="-2e-9"), "delay"),
])
def test_split_missing_or_garbled_measures_fail(text, message):
    with pytest.raises(split.CheckError, match=message):
        split.read_values(text, ["00", "01"], 1.8, "case")


def test_split_compares_the_slower_state_with_its_point():
    grid = Table([0.01, 0.05], [0.0005, 0.003], [[0.1, 0.2], [0.3, 0.4]])
    tables = {(0, "cell_fall"): grid, (0, "fall_transition"): grid}
    figures = {point: (0.0, 0.0) for point in ("00", "01", "10", "11")}
    values = {"hand-over": dict(figures, **{"11": (0.21, 0.05)}), "reset": dict(figures, **{"11": (0.19, 0.07)})}
    rows = split.compare(values, "tt", 0, 0.04, tables)
    last = [(point.row, point.column, kind, ours, table) for point, kind, ours, table in rows[-2:]]
    assert last == [(1, 1, "cell_fall", 0.21, 0.4), (1, 1, "fall_transition", 0.07, 0.4)]


def test_split_deck_steps_every_point_of_one_copy():
    text = split.deck(Path("cell.spice"), (".include models",), split.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                      0, "hand-over", 0.0, [0.01, 1.5], [0.0005, 0.04])
    assert text.count("\ntran ") == 4 and text.count("alterparam load_pf=0.04") == 2
    assert "cother" not in text and "vb B 0 pwl(0 0 2.5n 0" in text
    assert "\n.option chgtol=1e-18 trtol=0.125\n" in text
    assert "va A 0 pwl(0 0 0.5n 0 {0.5n+0.05*1n/0.6} {vdd} 5n {vdd} {5n+slew_ns*1n/0.6} 0)" in text


def test_split_missing_liberty_or_arc_fails(tmp_path):
    with pytest.raises(split.CheckError, match="cannot read"):
        split.read_tables(tmp_path / "efmir__tt_025C_1v80.lib")
    (tmp_path / "cut.lib").write_text('library ("cut") { cell ("efmir_arbiter_x1") { pin ("Q") { } } }')
    with pytest.raises(split.CheckError, match="no timing from A to Q"):
        split.read_tables(tmp_path / "cut.lib")


def test_split_report_lists_each_miss():
    point = split.Point("tt", 0, 0.0, 4, 4)
    lines = split.report([(point, "cell_fall", 0.3645, 0.4060), (point, "fall_transition", 0.30, 0.301)])
    assert sum(line.startswith("MISS") for line in lines) == 1
    assert "-10.2%" in lines[0]


# Specify delays against the tt Liberty

delays = load("verilog_delays")
SPECIFY_LIB = (CASES / "specify.lib").read_text()
SPECIFY_VIEW = (CASES / "specify.v").read_text()


def check_view(view):
    return delays.compare(view, SPECIFY_LIB, "efmir_arbstage_x1", "case")


def test_specify_matching_the_liberty_passes():
    assert check_view(SPECIFY_VIEW) == []


@pytest.mark.parametrize("rise, missed", [("0.187853", False), ("0.187855", True), ("0.187849", True), ("0.116134", True)])
def test_specify_value_just_past_the_tolerance_misses(rise, missed):
    misses = check_view(SPECIFY_VIEW.replace("(0.187852, 0.232049)", f"({rise}, 0.232049)"))
    assert bool(misses) is missed


def test_specify_rise_and_fall_in_both_orders():
    misses = check_view(SPECIFY_VIEW.replace("(0.187852, 0.232049)", "(0.232049, 0.187852)"))
    assert len(misses) == 2


def test_path_that_the_view_lacks_misses():
    misses = check_view(SPECIFY_VIEW.replace("        (C => YA) = 0.4;\n", ""))
    assert misses == ["efmir_arbstage_x1: the Liberty times C to YA, and the view has no path for it"]


def test_path_that_the_liberty_lacks_misses():
    misses = check_view(SPECIFY_VIEW.replace("(C => YA) = 0.4;", "(C => YA) = 0.4;\n        (A => YB) = 0.4;"))
    assert any("(A => YB)" in line for line in misses)


def test_delay_count_must_match_the_tables():
    misses = check_view(SPECIFY_VIEW.replace("(C => YA) = 0.4;", "(C => YA) = (0.4, 0.4);"))
    assert misses == ["efmir_arbstage_x1: (C => YA) gives 2 delays for 1 Liberty tables"]


@pytest.mark.parametrize("old, new, message", [
    ("// delays in ns", "// times in ns", "names no Liberty point"),
    ("(C => YA) = 0.4;", "(C => YA) = fast;", "not numbers"),
    ("(C => YA) = 0.4;", "if (A) (C => YA) = 0.4;", "cannot read"),
    ("    endspecify\n", "", "specify blocks"),
    ("at input slew 0.05 ns", "at input slew 0.06 ns", "not a point"),
])
def test_garbled_view_fails(old, new, message):
    with pytest.raises(delays.CheckError, match=message):
        check_view(SPECIFY_VIEW.replace(old, new))


# arbstage_x1 C arcs from a chain's order

stage = load("arbstage_c")


@pytest.mark.parametrize("ours, table, over", [
    (0.0300 + 0.00199, 0.0300, False),
    (0.0300 + 0.00201, 0.0300, True),
    (0.4 * 1.0499, 0.4, False),
    (0.4 * 1.0501, 0.4, True),
    (0.1, 0.4, False),
])
def test_stage_allowance_is_one_sided(ours, table, over):
    assert stage.exceeds(ours, table) is over


@pytest.mark.parametrize("figures", [{"rise": 0.06, "fall": 0.05}, {"fall": 0.06, "rise": 0.05}])
def test_stage_keeps_the_slower_c_edge(figures):
    assert stage.slower(figures) == 0.06


def test_stage_needs_both_c_edges():
    with pytest.raises(stage.CheckError, match="C edges"):
        stage.slower({"fall": 0.05})


def test_stage_deck_raises_the_data_input_under_a_still_c():
    deck = stage.deck(Path("cell.spice"), (".include models",), split.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                      0, [0.01, 1.5], [0.0005, 0.04])
    assert "vc C 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+slew_ns*1n/0.6} 0)" in deck
    assert "va A 0 pwl(0 0 0.5n 0 {0.5n+0.05*1n/0.6} {vdd})" in deck and "vb B 0 0" in deck
    assert "trig v(C) val=0.9 fall=1" in deck and deck.count("\ntran ") == 4
    assert "\n.option chgtol=1e-18 trtol=0.125\n" in deck
    rising = stage.deck(Path("cell.spice"), (".include models",), split.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                        1, [0.01], [0.0005])
    assert "vc C 0 pwl(0 0 2.5n 0 {2.5n+slew_ns*1n/0.6} {vdd})" in rising and "trig v(C) val=0.9 rise=1" in rising


def test_stage_measures_missing_or_garbled_fail():
    with pytest.raises(stage.CheckError, match="no measure"):
        stage.read_values("", ["00"], 1.8, "case")
    with pytest.raises(stage.CheckError, match="not high to low"):
        stage.read_values(split_output(after="1.0"), ["00"], 1.8, "case")


def test_stage_report_lists_a_table_that_is_passed():
    point = stage.Point("tt", "YB", 4, 0)
    lines = stage.report([(point, "fall_transition", 0.0592, 0.0548), (point, "cell_fall", 0.30, 0.40)])
    assert sum(line.startswith("MISS") for line in lines) == 1 and "+8.0%" in lines[0]


# arbiter_x1 at the lightest load, at a converged step

light = load("arbiter_light_load")


@pytest.mark.parametrize("ours, table, inside", [
    (0.0199 - 0.00199, 0.0199, True),
    (0.0199 - 0.00201, 0.0199, False),
    (0.4 * 1.0499, 0.4, True),
    (0.4 * 0.9499, 0.4, False),
])
def test_light_allowance(ours, table, inside):
    assert light.within(ours, table) is inside


@pytest.mark.parametrize("coarse, fine, settled", [
    (0.0172 + 0.000199, 0.0172, True),
    (0.0172 + 0.000201, 0.0172, False),
    (0.0172, 0.0172 + 0.000201, False),
    (0.4, 0.4 + 0.00199, True),
    (0.4 + 0.00201, 0.4, False),
])
def test_light_convergence_limit(coarse, fine, settled):
    assert light.converged(coarse, fine, 0.0199 if coarse < 0.1 else 0.4) is settled


def test_light_every_arc_has_its_makers():
    found = light.arcs()
    assert found[("QN", "B", False)] == [(3, 0), (5, 0)] and found[("Q", "B", True)] == [(3, 1)]
    assert len(found) == 6


def light_tables(value=0.02):
    grid = Table([0.01, 0.05], [0.0005, 0.003], [[value, value], [value, value]])
    return {(*arc, kind): grid for arc in light.arcs() for kind in ("delay", "transition")}


def light_figures(value=0.02, **moved):
    """Figures of every case, by (edge, row), with moved[case index] = (edge, row, delay, transition)."""
    figures = {}
    for index, case in enumerate(light.CASES):
        figures[index] = {(edge, row): (value, value) for edge in range(len(case.outputs)) for row in range(2)}
    for index, (edge, row, delay, slew) in moved.items():
        figures[int(index[1:])][edge, row] = (delay, slew)
    return figures


@pytest.mark.parametrize("hand_over, reset", [(0.025, 0.021), (0.021, 0.025)])
def test_light_keeps_the_slower_case_in_both_orders(hand_over, reset):
    figures = light_figures(c3=(0, 1, 0.02, hand_over), c5=(0, 1, 0.02, reset))
    rows = light.compare(figures, figures, light_tables(), "tt")
    found = [ours for corner, arc, kind, row, ours, table in rows if arc == ("QN", "B", False) and kind == "transition" and row == 1]
    assert found == [0.025]


def test_light_unconverged_step_fails():
    coarse = light_figures(c0=(0, 0, 0.02, 0.0203))
    with pytest.raises(light.CheckError, match="not converged"):
        light.compare(coarse, light_figures(), light_tables(), "tt")


def light_output(before="0.001", after="1.79", delay="2.1e-10", slew="1.7e-11"):
    lines = []
    for row in range(2):
        lines += [f"before_q_{row} = {before}", f"after_q_{row} = {after}", f"delay_q_{row} = {delay}", f"slew_q_{row} = {slew}"]
    return "\n".join(lines)


def test_light_measures_are_read():
    values = light.read_case(light_output(), light.CASES[0], 2, 1.8, "case")
    assert values[0, 1] == pytest.approx((0.21, 0.017))


@pytest.mark.parametrize("text, message", [
    ("", "no measure"),
    (light_output(slew="failed"), "not a number"),
    (light_output(after="0.5"), "not low to high"),
    (light_output(before="1.79", after="0.001"), "not low to high"),
    (light_output(delay="2e-9"), "delay"),
])
def test_light_missing_or_garbled_measures_fail(text, message):
    with pytest.raises(light.CheckError, match=message):
        light.read_case(text, light.CASES[0], 2, 1.8, "case")


def test_light_deck_sets_up_the_hand_over_and_loads_both_outputs():
    text = light.deck(Path("cell.spice"), (".include models",), split.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                      light.CASES[3], [0.01, 1.5], 0.0005, 2.0)
    assert "vb B 0 pwl(0 0 0.2n 0 {0.2n+0.05*1n/0.6} {vdd} 2.2n {vdd} {2.2n+slew_ns*1n/0.6} 0)" in text
    assert "va A 0 pwl(0 0 1.2n 0 {1.2n+0.05*1n/0.6} {vdd})" in text
    assert "cq Q 0 0.0005p" in text and "cqn QN 0 0.0005p" in text
    assert text.count("\ntran 2p ") == 2 and "targ v(QN) val=0.36 fall=1" in text and "targ v(Q) val=1.44 rise=1" in text
    reset = light.deck(Path("cell.spice"), (".include models",), split.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                       light.CASES[0], [0.01], 0.0005, 1.0)
    assert "vb B 0 0\n" in reset and "tran 1p " in reset


def test_light_missing_liberty_or_arc_fails(tmp_path):
    with pytest.raises(light.CheckError, match="cannot read"):
        light.read_tables(tmp_path / "efmir__tt_025C_1v80.lib")
    (tmp_path / "cut.lib").write_text('library ("cut") { cell ("efmir_arbiter_x1") { pin ("Q") { } } }')
    with pytest.raises(light.CheckError, match="no timing from A to Q"):
        light.read_tables(tmp_path / "cut.lib")


def test_light_report_lists_each_miss():
    lines = light.report([("ff", ("Q", "B", True), "transition", 1, 0.0172, 0.0199),
                          ("ff", ("Q", "B", True), "delay", 1, 0.2, 0.2)])
    assert sum(line.startswith("MISS") for line in lines) == 1
    assert "B to Q rise transition" in lines[0] and "-2.70 ps" in lines[0]


def test_bench_exit_status_counts_the_misses(capsys):
    points = light.table_points
    assert points.finish(["MISS one", "worst two", "MISS three"], "case: {misses} outside") == 1
    assert points.finish(["worst two"], "case: {misses} outside") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "case: 0 outside"
    assert points.OPTIONS == ".option chgtol=1e-18 trtol=0.125"
