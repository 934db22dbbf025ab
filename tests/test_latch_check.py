import importlib.util
from pathlib import Path

import pytest

from efmir.reference import ReferenceError

PATH = Path(__file__).resolve().parent.parent / "benches" / "checks" / "latch_x1.py"
SPEC = importlib.util.spec_from_file_location("latch_x1_check", PATH)
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


@pytest.mark.parametrize("ours, table, agrees", [
    (0.100, 0.1049, True),     # 4.9% of 100 ps
    (0.100, 0.1051, False),    # just past 5%
    (0.1054, 0.100, False),    # the other way round, 5.1% of 105.4 ps
    (0.020, 0.0219, True),     # 2 ps is more than 5% of 20 ps
    (0.020, 0.0221, False),    # just past 2 ps
    (0.0221, 0.020, False),
])
def test_arc_tolerance(ours, table, agrees):
    assert check.within(ours, table) is agrees


@pytest.mark.parametrize("ours, stated, agrees", [(10.0, 10.99, True), (10.0, 11.01, False), (10.0, 8.99, False), (20.0, 10.0, False)])
def test_other_figures_are_held_to_ten_percent(ours, stated, agrees):
    assert check.near(ours, stated) is agrees


def test_printed_values_are_read():
    assert check.values("fall_q              =  1.353e-10 targ= 1.1e-08\nhigh_qb = 2.7e-07\n") == {
        "fall_q": 1.353e-10, "high_qb": 2.7e-07}


def test_missing_liberty_figure_fails():
    with pytest.raises(ReferenceError, match="leakage when EN"):
        check.attribute('when : "!EN";\n value : 0.53;', r'when : "EN";\s*value : ([-0-9.e]+);', "leakage when EN")


ARBITER_PATH = Path(__file__).resolve().parent.parent / "benches" / "checks" / "arbiter_x1.py"
ARBITER_SPEC = importlib.util.spec_from_file_location("arbiter_x1_check", ARBITER_PATH)
arbiter = importlib.util.module_from_spec(ARBITER_SPEC)
ARBITER_SPEC.loader.exec_module(arbiter)

PULSE = '''cell ("efmir_arbiter_x1") {
    pin ("B") {
        timing () {
            related_pin : "B";
            timing_type : "min_pulse_width";
            fall_constraint ("pulse_5") {
                index_1 ("0.01, 0.05, 0.2, 0.6, 1.5");
                values ("0.1647, 0.18, 0.3, 0.65, 1.48");
            }
        }
    }
}'''


def test_pulse_width_is_read_at_the_smallest_slew():
    assert arbiter.stated_width(PULSE) == pytest.approx(0.1647)


def test_missing_pulse_width_fails():
    with pytest.raises(ReferenceError, match="no low-pulse width on B"):
        arbiter.stated_width(PULSE.replace("min_pulse_width", "combinational"))
    with pytest.raises(ReferenceError, match="no low-pulse width on B"):
        arbiter.stated_width(PULSE.replace('pin ("B")', 'pin ("A")'))


def test_short_pulse_deck_sums_overlapping_ramps():
    # at 10 ps the ramp lasts 16.7 ps, so a 10 ps pulse bottoms out at 40% of the supply
    text = arbiter.deck(Path("cell.spice"), Path("lib.spice"), [0.01])
    assert "6.010000n 0.720000" in text
