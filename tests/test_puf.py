import json
import math
from pathlib import Path

import pytest

from efmir import puf
from efmir.cells import ARBITER_X1, ARBSTAGE_X1, LATCH_X1, NANDSR_X1

CASES = Path(__file__).parent / "cases" / "puf"


# seeds

def test_seed_blocks_follow_the_sample():
    assert puf.instance_seeds(1, 4) == [1, 2, 3, 4]
    assert puf.instance_seeds(2, 4) == [5, 6, 7, 8]


def test_sample_zero_is_refused():
    with pytest.raises(puf.PufError):
        puf.instance_seeds(0, 4)


# models

def test_kit_section_gives_absolute_includes_and_the_switch():
    lines = puf.kit_section("sky130A", "ss_mm")
    assert ".param MC_MM_SWITCH=1" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert any("parameters_fet_ss.spice" in line for line in includes)
    assert all(Path(line.split('"')[1]).is_absolute() and Path(line.split('"')[1]).is_file() for line in includes)


def test_unknown_section_fails():
    with pytest.raises(puf.PufError, match="no section"):
        puf.kit_section("sky130A", "xx_mm")


def test_unknown_kit_fails():
    with pytest.raises(puf.PufError, match="nokit"):
        puf.kit_section("nokit", "tt_mm")


# signoff's header

def test_sample_header_loses_its_seed_line():
    lines, seed, mismatch = puf.read_signoff_header(CASES / "sample_header.spice")
    assert (seed, mismatch) == (2, True)
    assert not any("seed" in line for line in lines)
    assert ".temp -55" in lines


def test_nominal_header():
    _, seed, mismatch = puf.read_signoff_header(CASES / "nominal_header.spice")
    assert (seed, mismatch) == (1, False)


@pytest.mark.parametrize("name, message", [
    ("no_switch_header.spice", "MC_MM_SWITCH"),
    ("garbled_seed_header.spice", "cannot read the seed"),
    ("unseeded_header.spice", "no .option seed"),
    ("absent_header.spice", "cannot read the header"),
])
def test_bad_headers_fail(name, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_signoff_header(CASES / name)


# decks

def test_ports_follow_the_reset_levels():
    assert puf.port_nodes(LATCH_X1, 3) == ["rise", "q3", "qn3", "vpwr", "0"]
    assert puf.port_nodes(NANDSR_X1, 0) == ["rise", "rise", "q0", "qn0", "vpwr", "0"]


def test_cells_without_a_race_have_no_puf_deck():
    with pytest.raises(puf.PufError, match="not a latch-type cell"):
        puf.port_nodes(ARBSTAGE_X1, 0)


def test_balance_deck_has_a_source_per_bit_and_the_largest_load():
    conditions = puf.Conditions("tt", (".param MC_MM_SWITCH=1",), 25, 1.8)
    text = puf.deck(LATCH_X1, Path("cell.spice"), conditions, 2, [5, 6], "test", steps=12)
    assert "ibal1 x1.left x1.right 0" in text
    assert "cload0 q0 0 0.16p" in text
    assert text.count("setseed") == 2 and "setseed 6" in text
    assert "MC_MM_SWITCH=0" not in text


def transients(text):
    return [line for line in text.splitlines() if line.startswith("tran ")]


def test_balance_runs_bound_their_step_to_the_end():
    conditions = puf.Conditions("tt", (), 25, 1.8)
    decks = [puf.deck(LATCH_X1, Path("cell.spice"), conditions, 1, [5], "test", steps=8),
             puf.tail_deck(NANDSR_X1, Path("cell.spice"), conditions, [(5, -0.1, 0.1)], "test"),
             puf.refine_deck(LATCH_X1, Path("cell.spice"), conditions, [(5, 0.25, 0.5)], 4, "test")]
    for text in decks:
        assert transients(text) and all(line.endswith(" 0 10p") for line in transients(text))
    assert transients(decks[2]) == ["tran 10p 2.61n 0 10p"]


def test_balance_decks_release_early_unless_they_read_a_response():
    conditions = puf.Conditions("tt", (), 25, 1.8)
    alone = puf.deck(LATCH_X1, Path("cell.spice"), conditions, 1, [5], "test", steps=8)
    both = puf.deck(LATCH_X1, Path("cell.spice"), conditions, 1, [5], "test", stop_ns=4.0, steps=8)
    assert "vrise rise 0 pwl(0 0 0.1n 0 0.183333n {vdd})" in alone
    assert "meas tran vl0 find v(x0.left) at=2.6n" in alone
    assert "vrise rise 0 pwl(0 0 0.5n 0 0.583333n {vdd})" in both
    assert "meas tran vl0 find v(x0.left) at=3n" in both


def test_estimate_reads_early_and_secant_keeps_inside_the_bracket():
    lines = puf.estimate_lines(LATCH_X1, 1, 1.8, 0.1)
    reads = [line for line in lines if line.startswith("meas tran early0x")]
    assert reads[-1] == "meas tran early0x4 find split0 at=0.4n"
    assert len(reads) == 2 * 2 + 2 * 5
    assert "let graded = (abs(ra0) lt 0.72) * (abs(rb0) lt 0.72) * (ra0 ne rb0)" in lines
    assert "let e0 = 3.19e-05" in lines and "let e0 = -3.19e-05" in lines
    # the first pair steps 4 uA toward the balance, the second straddles the estimate by 0.4 uA each way
    assert "let ib0 = 4e-06 * ((ra0[0] gt 0) * 2 - 1)" in lines
    assert "let ia0 = e0 - 4e-07" in lines and "let ib0 = e0 + 4e-07" in lines


def test_search_walks_the_grid_of_the_bisection():
    lines = puf.search_lines(LATCH_X1, 1, 16, 5.0, 0.5)
    assert "let j0 = floor((e0 * 1e6 + 32) / 0.0009765625 + 0.5)" in lines
    assert "alter ibal0 dc = (j0 * 0.0009765625 + -32.0) * 1e-6" in lines
    assert "meas tran vl0 find v(x0.left) at=5.5n" in lines
    assert "if runs ge 48" in lines
    # the first point keeps one step inside each end of the grid
    assert lines[lines.index("if j0 lt 1") + 1] == "let j0 = 1"
    assert lines[lines.index("if j0 gt 65535") + 1] == "let j0 = 65535"
    # a step past either end of the grid stops there once that end has been seen on the far side
    assert lines[lines.index("if j0 lt 0") + 1:lines.index("if j0 lt 0") + 3] == ["let j0 = 0", "let done0 = above0 eq 0"]
    assert lines[lines.index("if j0 gt 65536") + 1:lines.index("if j0 gt 65536") + 3] == [
        "let j0 = 65536", "let done0 = below0 eq 65536"]


def test_tail_runs_raise_the_loaded_output():
    conditions = puf.Conditions("tt", (), 25, 1.8)
    latch = puf.tail_deck(LATCH_X1, Path("cell.spice"), conditions, [(5, -0.1, 0.1)], "test")
    nandsr = puf.tail_deck(NANDSR_X1, Path("cell.spice"), conditions, [(5, -0.1, 0.1)], "test")
    assert "let amps = (lo0 + hi0) / 2 + 1e-11" in latch
    assert "let amps = (lo0 + hi0) / 2 + -1e-11" in nandsr
    assert latch.count("repeat 17") == 1 and latch.count("repeat 18") == 0


def test_fine_bisection_reads_no_later_than_the_fine_read():
    lines = puf.fine_lines(LATCH_X1, -0.1, 0.1, 1.8, 0.1)
    # a failed check walks the same grid at the fine read
    assert "let j0 = floor((lo0 * 1e6 - -0.1) / 7.62939453125e-07 + 0.5)" in lines
    assert "meas tran vl0 find v(x0.left) at=12.1n" in lines and "if runs ge 54" in lines
    assert "let full = 1.21e-08" in lines and "let first = 5.1e-09" in lines
    assert lines[lines.index("if readat gt full") + 1] == "let readat = full"
    assert lines[lines.index("if checkat gt full") + 1] == "let checkat = full"
    assert "let readat = 1e-10 + 3.5 * (parting - 1e-10)" in lines


def test_tail_runs_stop_at_the_window():
    lines = puf.tail_lines(LATCH_X1, 0, 1.8, 0.1)
    assert lines.count("if stop gt 3.01e-08") == 6
    assert lines.count("let going = (holds eq 0) * (tries lt 5)") == 3


def test_nominal_conditions_turn_mismatch_off_after_the_models():
    conditions = puf.Conditions("tt", (".param MC_MM_SWITCH=1",), 25, 1.8, mismatch=False)
    header = conditions.header()
    assert header.index(".param MC_MM_SWITCH=0") > header.index(".param MC_MM_SWITCH=1")


# printed results

STEP = 64 / 4096
FINE = 5 * STEP / 2 ** 18


def printed(low_ua, high_ua, bit=0):
    return [f"lo{bit} = {low_ua * 1e-6!r}", f"hi{bit} = {high_ua * 1e-6!r}"]


def output():
    return "\n".join(["response 0 1.79 0.001", "balance 0 2", *printed(-0.1328125, -0.1328125 + STEP),
                      "response 1 0.002 1.8", "balance 1 5", *printed(0.625, 0.625 + STEP)])


def tail_output():
    return "\n".join(["fine 0 1", *printed(-0.125, -0.125 + FINE),
                      "tail 0 0 3.0e-09 8.0e-09", "tail 0 1 4.0e-09 9.1e-09", "tail 0 2 5.0e-09 1.02e-08"])


NEAR = puf.Instance(3, 7, balance_ua=(-0.1328125 + STEP / 2,))


def test_printed_results_give_bits_balances_and_runs():
    instances = puf.read_echoes(output(), [7, 8], 1, 1.8, steps=12)
    assert [instance.bits for instance in instances] == [(1,), (0,)]
    assert instances[0].balance_ua[0] == pytest.approx(-0.125)
    assert instances[1].balance_ua[0] == pytest.approx(0.625 + STEP / 2)
    assert [instance.runs for instance in instances] == [2, 5]


def test_printed_tails_give_the_fine_balance_and_times_from_the_release():
    tails = puf.read_tails(tail_output(), [NEAR], 12, 0.1)
    assert tails[0].fine_ua == pytest.approx(-0.125 + FINE / 2)
    assert (tails[0].number, tails[0].seed) == (3, 7)
    offset, split, settle = tails[0].tail[1]
    assert offset == 1e-4
    assert split == pytest.approx(4.0 - 0.1 - puf.RAMP_NS / 2)
    assert settle == pytest.approx(5.1)


@pytest.mark.parametrize("text, message", [
    ("response 0 1.79 0.001", "instance 1 .* no complete response"),
    ("response 0 1.79 0.001\nresponse 0 1.79 0.001\nresponse 1 1.79 0.001", "two response lines"),
    ("response 0 1.79 0.0o1\nresponse 1 1.79 0.001", "no number"),
    ("response 0 1.79 0.9\nresponse 1 1.79 0.001", "has not resolved"),
])
def test_bad_responses_fail(text, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_echoes(text, [1, 2], 1, 1.8)


@pytest.mark.parametrize("text, message", [
    (output().replace("balance 1 5", "balances 1"), "instance 1 .* no balance"),
    (output().replace(f"hi0 = {(-0.1328125 + STEP) * 1e-6!r}", "hi0 = -1.0e-07"), "not on one step"),
    (output().replace("balance 1 5\nlo0", "balance 1 5\nlo9"), "no bounds for bit 0"),
    (output().replace("balance 1 5", "balance 1 0"), "printed 0 runs"),
    (output().replace("balance 1 5", "balance 1 2.5"), "printed 2.5 runs"),
    (output().replace("balance 1 5", "balance 1 five"), "no number"),
])
def test_bad_balances_fail(text, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_echoes(text, [7, 8], 1, 1.8, steps=12)


@pytest.mark.parametrize("text, message", [
    (tail_output().replace("tail 0 2 5.0e-09 1.02e-08", ""), "no complete run 1e-05"),
    (tail_output().replace("fine 0 1", "fine 1 1"), "no fine balance"),
    (tail_output().replace("tail 0 1 4.0e-09 9.1e-09", "tail 0 1 unsettled unsettled"), "0.0001 uA off balance had not settled"),
    (tail_output().replace("tail 0 1 4.0e-09 9.1e-09", "tail 0 1 4.0e-09 9.1e-o9"), "no number"),
])
def test_bad_tails_fail(text, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_tails(text, [NEAR], 12, 0.1)


def test_a_fine_balance_on_its_window_edge_fails():
    text = tail_output().replace(f"lo0 = {-0.125e-6!r}", f"lo0 = {(-0.125 - 2.5 * STEP) * 1e-6!r}").replace(
        f"hi0 = {(-0.125 + FINE) * 1e-6!r}", f"hi0 = {(-0.125 - 2.5 * STEP + FINE) * 1e-6!r}")
    with pytest.raises(puf.PufError, match="edge of its window"):
        puf.read_tails(text, [NEAR], 12, 0.1)
    inside = tail_output().replace(f"lo0 = {-0.125e-6!r}", f"lo0 = {(-0.125 - 2.5 * STEP + FINE) * 1e-6!r}").replace(
        f"hi0 = {(-0.125 + FINE) * 1e-6!r}", f"hi0 = {(-0.125 - 2.5 * STEP + 2 * FINE) * 1e-6!r}")
    assert puf.read_tails(inside, [NEAR], 12, 0.1)[0].fine_ua == pytest.approx(-0.125 - 2.5 * STEP + 1.5 * FINE)


def test_levels_just_inside_and_just_past_the_rails():
    assert puf.bit_of(1.62, 0.18, 1.8, "bit") == 1
    with pytest.raises(puf.PufError):
        puf.bit_of(1.619, 0.18, 1.8, "bit")
    with pytest.raises(puf.PufError):
        puf.bit_of(1.62, 0.181, 1.8, "bit")


def test_a_bisection_on_the_bracket_edge_fails():
    assert puf.balance_ua(32 - 2 * STEP, 32 - STEP, 12, "x") == pytest.approx(32 - 1.5 * STEP)
    with pytest.raises(puf.PufError, match="outside"):
        puf.balance_ua(32 - STEP, 32, 12, "x")
    with pytest.raises(puf.PufError, match="outside"):
        puf.balance_ua(-32, -32 + STEP, 12, "x")


# nearest balance

def near(*balances):
    return [puf.Instance(number, number + 1, balance_ua=(balance,)) for number, balance in enumerate(balances)]


def test_the_nearest_bins_and_their_ties_are_kept_in_either_order():
    # two balances in the bins next to zero, one in the next bin out and one beyond
    balances = (0.125, -0.375, -0.125, 0.625)
    for order in (balances, balances[::-1]):
        kept = puf.possibly_nearest(near(*order), 2, 8)
        assert sorted(instance.balance_ua[0] for instance in kept) == [-0.125, 0.125]
        kept = puf.possibly_nearest(near(*order), 3, 8)
        assert sorted(instance.balance_ua[0] for instance in kept) == [-0.375, -0.125, 0.125]


def test_a_bin_one_step_further_out_is_not_kept():
    kept = puf.possibly_nearest(near(0.375, -0.375, 0.625), 1, 8)
    assert sorted(instance.balance_ua[0] for instance in kept) == [-0.375, 0.375]


@pytest.mark.parametrize("count", [0, 5])
def test_nearest_counts_past_the_instances_fail(count):
    with pytest.raises(puf.PufError, match=f"the {count} nearest of 4"):
        puf.possibly_nearest(near(0.1, 0.2, 0.3, 0.4), count, 8)
    with pytest.raises(puf.PufError, match=f"the {count} nearest of 4"):
        puf.nearest(near(0.1, 0.2, 0.3, 0.4), count)


def test_the_nearest_are_the_least_magnitudes_and_ties_go_to_the_lower_seed():
    instances = near(0.3, -0.1, 0.2, 0.1)
    for order in (instances, instances[::-1]):
        assert [instance.seed for instance in puf.nearest(order, 2)] == [2, 4]
        assert [instance.seed for instance in puf.nearest(order, 3)] == [2, 4, 3]


def test_fine_window_reaches_two_steps_past_the_bin():
    low, high = puf.fine_window(0.5 + STEP / 2, 12)
    assert (low, high) == (pytest.approx(0.5 - 2 * STEP), pytest.approx(0.5 + 3 * STEP))


def test_a_balance_in_the_bin_next_to_zero_is_below_one_step():
    step = puf.step_ua(16)
    assert puf.below_one_step(step / 2, 16) and puf.below_one_step(-step / 2, 16)
    assert not puf.below_one_step(1.5 * step, 16)
    assert not puf.below_one_step(-1.5 * step, 16)


@pytest.mark.parametrize("balance, steps", [(float("nan"), 16), (0.1, 0)])
def test_a_balance_that_cannot_be_judged_fails(balance, steps):
    with pytest.raises(puf.PufError, match="cannot be judged"):
        puf.below_one_step(balance, steps)


# sign of the balance current

def test_predicted_response_follows_the_node_that_drives_q():
    # latch_x1: Q inverts the left node; a negative balance means the left node falls unaided
    assert puf.predicted_bit(LATCH_X1, -0.3) == 1
    assert puf.predicted_bit(LATCH_X1, 0.3) == 0
    # nandsr_x1: Q inverts the right node
    assert puf.predicted_bit(NANDSR_X1, -0.3) == 0
    assert puf.predicted_bit(NANDSR_X1, 0.3) == 1


def test_disagreement_counts_only_past_two_steps():
    step = puf.step_ua(12)
    near = puf.Instance(0, 1, bits=(0,), balance_ua=(-2 * step,))
    far = puf.Instance(1, 2, bits=(0,), balance_ua=(-2.5 * step,))
    agreeing = puf.Instance(2, 3, bits=(1,), balance_ua=(-5.0,))
    found = puf.disagreements(LATCH_X1, [near, far, agreeing], 12)
    assert len(found) == 1 and found[0].startswith("instance 1")


# resolution fit

OFFSETS = [-2.0, -1.0, -0.5, 0.5, 1.0, 2.0]


def tail(t0, tau, settle=(0.2, 0.5, 0.1)):
    return puf.Instance(0, 1, tail=tuple((offset, t0 + tau * math.log(1 / offset), late)
                                         for offset, late in zip(puf.TAIL_UA, settle)))


def test_fit_recovers_a_line_and_the_resolution_time_at_one_point():
    result = puf.fit([tail(0.3, 0.1), tail(0.3, 0.1, (0.3, 0.3, 0.3))], OFFSETS)
    assert result.t0_ns == pytest.approx(0.3)
    assert result.tau_ns == pytest.approx(0.1)
    assert result.settle_ns == 0.5
    assert result.lines == 2
    # sigma = sqrt(2 (4 + 1 + 0.25) / 5) = 1.449138 uA, density at zero 1 / (sigma sqrt(2 pi)) = 0.275296 per uA,
    # margin 1e-6 / (2 x 0.275296) = 1.81622e-6 uA, ln(1 / margin) = 13.21875
    assert result.sigma_ua == pytest.approx(1.449138, abs=1e-6)
    assert result.resolution_ns == pytest.approx(0.3 + 0.1 * 13.21875 + 0.5, abs=1e-5)


def test_the_slowest_settling_counts_in_either_order():
    assert puf.fit([tail(0.3, 0.1, (0.9, 0.1, 0.1)), tail(0.3, 0.1)], OFFSETS).settle_ns == 0.9
    assert puf.fit([tail(0.3, 0.1), tail(0.3, 0.1, (0.9, 0.1, 0.1))], OFFSETS).settle_ns == 0.9


def test_the_slowest_line_counts_in_either_order():
    slow, fast = tail(0.3, 0.2), tail(0.5, 0.1)
    # at the margin of 1.81622e-6 uA the slow line parts at 0.3 + 0.2 x 13.21875 ns, the fast one 1.1 ns sooner
    for order in ([slow, fast], [fast, slow]):
        result = puf.fit(order, OFFSETS)
        assert (result.t0_ns, result.tau_ns) == (pytest.approx(0.3), pytest.approx(0.2))
        assert result.resolution_ns == pytest.approx(0.3 + 0.2 * 13.21875 + 0.5, abs=1e-5)


@pytest.mark.parametrize("tails, balances, message", [
    ([puf.Instance(0, 1, tail=((1e-3, 1.0, 0.1),))], OFFSETS, "needs two or more"),
    ([], OFFSETS, "no instance run off balance"),
    ([puf.Instance(0, 1, tail=((1e-3, 1.0, 0.1),) * 3)], OFFSETS, "same distance"),
    ([tail(5.0, -0.1)], OFFSETS, "does not grow"),
    ([tail(0.3, 0.1)], [1.0, 1.0, 1.0], "do not vary"),
    ([tail(0.3, 0.1)], [1.0, 2.0], "three balance currents"),
])
def test_fits_that_cannot_stand_fail(tails, balances, message):
    with pytest.raises(puf.PufError, match=message):
        puf.fit(tails, balances)


# Liberty attribute

def test_resolution_attribute_is_read_from_its_own_cell():
    assert puf.read_resolution_ns(CASES / "resolution.lib", LATCH_X1) == 8.8


@pytest.mark.parametrize("name, cell, message", [
    ("resolution.lib", NANDSR_X1, "0 efmir_resolution_ns"),
    ("resolution.lib", ARBITER_X1, "2 efmir_resolution_ns"),
    ("garbled_resolution.lib", LATCH_X1, "no number"),
    ("absent.lib", LATCH_X1, "cannot read"),
])
def test_bad_resolution_attributes_fail(name, cell, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_resolution_ns(CASES / name, cell)


# Fits that efmir lib keeps

FIT = {"t0_ns": 0.2, "tau_ns": 0.06, "settle_ns": 2.2, "sigma_ua": 1.9, "mean_ua": -0.1, "lines": 8, "resolution_ns": 3.17}


def write_fits(path, entry):
    path.write_text(json.dumps({"efmir_arbiter_x1": {"tt_025C_1v80": entry}}))
    return path


def test_a_fit_is_read(tmp_path):
    fit = puf.read_fit(write_fits(tmp_path / "resolution.json", FIT), ARBITER_X1, "tt_025C_1v80")
    assert fit == puf.Resolution(**FIT)


@pytest.mark.parametrize("entry, corner, message", [
    (FIT, "ss_n55C_1v62", "no fit of efmir_arbiter_x1 at ss_n55C_1v62"),
    ({**FIT, "tau_ns": "fast"}, "tt_025C_1v80", "no number"),
    ({**FIT, "tau_ns": float("nan")}, "tt_025C_1v80", "no number"),
    ({key: value for key, value in FIT.items() if key != "settle_ns"}, "tt_025C_1v80", "has no settle_ns"),
])
def test_a_fit_that_is_missing_or_garbled_fails(tmp_path, entry, corner, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_fit(write_fits(tmp_path / "resolution.json", entry), ARBITER_X1, corner)


def test_a_missing_or_truncated_fit_file_fails(tmp_path):
    with pytest.raises(puf.PufError, match="efmir lib"):
        puf.read_fit(tmp_path / "absent.json", ARBITER_X1, "tt_025C_1v80")
    (tmp_path / "cut.json").write_text('{"efmir_arbiter_x1": {"tt_025C_1v80": {"t0_ns": 0.2')
    with pytest.raises(puf.PufError, match="garbled"):
        puf.read_fit(tmp_path / "cut.json", ARBITER_X1, "tt_025C_1v80")
