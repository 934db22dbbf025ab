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
    assert "repeat 12" in text
    assert "MC_MM_SWITCH=0" not in text


def test_tail_runs_raise_the_loaded_output():
    conditions = puf.Conditions("tt", (), 25, 1.8)
    latch = puf.deck(LATCH_X1, Path("cell.spice"), conditions, 1, [5], "test", steps=12, tails=1)
    nandsr = puf.deck(NANDSR_X1, Path("cell.spice"), conditions, 1, [5], "test", steps=12, tails=1)
    assert "let amps = (lo0 + hi0) / 2 + 1e-11" in latch
    assert "let amps = (lo0 + hi0) / 2 + -1e-11" in nandsr
    assert latch.count("repeat 18") == 1


def test_nominal_conditions_turn_mismatch_off_after_the_models():
    conditions = puf.Conditions("tt", (".param MC_MM_SWITCH=1",), 25, 1.8, mismatch=False)
    header = conditions.header()
    assert header.index(".param MC_MM_SWITCH=0") > header.index(".param MC_MM_SWITCH=1")


# printed results

STEP = 64 / 4096
FINE = 5 * STEP / 2 ** 18


def printed(low_ua, high_ua, bit=0):
    return [f"lo{bit} = {low_ua * 1e-6!r}", f"hi{bit} = {high_ua * 1e-6!r}"]


def output(tail=True):
    lines = ["response 0 1.79 0.001", "balance 0", *printed(-0.1328125, -0.1328125 + STEP),
             "response 1 0.002 1.8", "balance 1", *printed(0.625, 0.625 + STEP)]
    if tail:
        lines += ["fine 0", *printed(-0.125, -0.125 + FINE),
                  "tail 0 0 3.0e-09 8.0e-09", "tail 0 1 4.0e-09 9.1e-09", "tail 0 2 5.0e-09 1.02e-08"]
    return "\n".join(lines)


def test_printed_results_give_bits_balances_and_tail_runs():
    instances = puf.read_echoes(output(), [7, 8], 1, 1.8, steps=12, tails=1)
    assert [instance.bits for instance in instances] == [(1,), (0,)]
    assert instances[0].balance_ua[0] == pytest.approx(-0.125)
    assert instances[1].balance_ua[0] == pytest.approx(0.625 + STEP / 2)
    assert instances[0].fine_ua == pytest.approx(-0.125 + FINE / 2)
    offset, split, settle = instances[0].tail[1]
    assert offset == 1e-4
    assert split == pytest.approx(4.0 - puf.RELEASE_NS - puf.RAMP_NS / 2)
    assert settle == pytest.approx(5.1)
    assert instances[1].seed == 8 and instances[1].tail == ()


@pytest.mark.parametrize("text, message", [
    ("response 0 1.79 0.001", "instance 1 .* no complete response"),
    ("response 0 1.79 0.001\nresponse 0 1.79 0.001\nresponse 1 1.79 0.001", "two response lines"),
    ("response 0 1.79 0.0o1\nresponse 1 1.79 0.001", "no number"),
    ("response 0 1.79 0.9\nresponse 1 1.79 0.001", "has not resolved"),
])
def test_bad_responses_fail(text, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_echoes(text, [1, 2], 1, 1.8)


@pytest.mark.parametrize("text, tails, message", [
    (output(tail=False).replace("balance 1", "balances 1"), 0, "instance 1 .* no balance"),
    (output(tail=False).replace(f"hi0 = {(-0.1328125 + STEP) * 1e-6!r}", "hi0 = -1.0e-07"), 0, "not on one step"),
    (output(tail=False).replace("balance 1\nlo0", "balance 1\nlo9"), 0, "no bounds for bit 0"),
    (output().replace("tail 0 2 5.0e-09 1.02e-08", ""), 1, "no complete run 1e-05"),
    (output().replace("fine 0", "fine 1"), 1, "no fine balance"),
])
def test_bad_balances_fail(text, tails, message):
    with pytest.raises(puf.PufError, match=message):
        puf.read_echoes(text, [7, 8], 1, 1.8, steps=12, tails=tails)


def test_a_fine_balance_on_its_window_edge_fails():
    text = output().replace(f"lo0 = {-0.125e-6!r}", f"lo0 = {(-0.125 - 2.5 * STEP) * 1e-6!r}").replace(
        f"hi0 = {(-0.125 + FINE) * 1e-6!r}", f"hi0 = {(-0.125 - 2.5 * STEP + FINE) * 1e-6!r}")
    with pytest.raises(puf.PufError, match="edge of its window"):
        puf.read_echoes(text, [7, 8], 1, 1.8, steps=12, tails=1)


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
