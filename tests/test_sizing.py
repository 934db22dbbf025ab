import math
from decimal import Decimal
from pathlib import Path

import pytest

from efmir import sizing, size_table
from efmir.cells import NANDSR_X1
from efmir.sizing import Flips, Score, SizingError

CASES = Path(__file__).parent / "cases" / "size_table"


def test_twenty_conditions():
    names = [condition.name for condition in sizing.sizing_conditions()]
    assert len(set(names)) == 20
    assert {"ss_n55C_1v62", "ss_125C_1v62", "ff_n55C_1v98", "fs_125C_1v98", "tt_n55C_1v62"} <= set(names)


def test_margin_is_signed_by_enrolment_and_scaled_by_sigma():
    values = [-1.0, 1.0, -0.5, 1.0]
    found = sizing.margins([-1.0, 2.0, 0.5, -0.2], values)
    mean = sum(values) / 4
    sigma = (sum((value - mean) ** 2 for value in values) / 3) ** 0.5
    assert found == pytest.approx([1.0 / sigma, 1.0 / sigma, -0.5 / sigma, -1.0 / sigma])


def test_flip_probability_by_hand():
    assert sizing.flip_probability(0.0) == pytest.approx(0.5)
    # one kernel width each side: 1 - Phi(1) and Phi(1)
    assert sizing.flip_probability(sizing.KERNEL_SIGMA) == pytest.approx(0.158655, abs=1e-6)
    assert sizing.flip_probability(-sizing.KERNEL_SIGMA) == pytest.approx(0.841345, abs=1e-6)
    assert sizing.flip_probability(0.5) < 1e-20


def test_hard_count_against_expected():
    # two instances cross balance, two stay far from it
    found = sizing.flips(NANDSR_X1, [1.0, -1.0, 2.0, -2.0], [-1.0, 1.0, 2.0, -2.0])
    assert found.hard == 2
    assert found.expected == pytest.approx(0.5, abs=1e-6)


def test_mismatched_lengths_fail():
    with pytest.raises(SizingError):
        sizing.margins([1.0, 2.0], [1.0])
    with pytest.raises(SizingError, match="same balance"):
        sizing.margins([1.0, 2.0], [1.0, 1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_in_both_orders(order):
    items = [("ss_n55C_1v62", Flips(0.05, 3, 64, 1.0)), ("ff_n55C_1v98", Flips(0.02, 5, 64, 3.0))][::order]
    found = Score(dict(items))
    assert found.worst[0] == "ss_n55C_1v62"
    assert found.value == 0.05


@pytest.mark.parametrize("order", [1, -1])
def test_equal_expected_rates_go_by_hard_count(order):
    items = [("ss_n55C_1v62", Flips(0.05, 3, 64, 1.0)), ("ff_n55C_1v98", Flips(0.05, 4, 64, 3.0))][::order]
    assert Score(dict(items)).worst[0] == "ff_n55C_1v98"


def test_screen_takes_the_worst_four():
    conditions = sizing.sizing_conditions()
    rates = {condition.name: index / 100 for index, condition in enumerate(conditions)}
    initial = Score({name: Flips(rate, 0, 64, 1.0) for name, rate in rates.items()})
    assert [condition.name for condition in sizing.screen(initial, conditions)] == \
        [condition.name for condition in conditions[::-1][:4]]


def test_candidate_netlist_sets_every_device():
    template = (CASES.parent / "sizing" / "pair.spice").read_text()
    entries = size_table.read_table(CASES / "pair.toml")
    changed = size_table.apply(entries, size_table.variables(entries), (Decimal("0.55"), Decimal("0.20")))
    text = sizing.candidate_netlist(template, changed)
    assert "XMNXL left right VGND VGND sky130_fd_pr__nfet_01v8 L=0.2 W=0.55 nf=1" in text
    assert "XMNXR right left VGND VGND sky130_fd_pr__nfet_01v8 L=0.2 W=0.55 nf=1" in text
    assert "XMPOL Q left VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1" in text
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text


def test_candidate_netlist_without_a_device_fails():
    template = (CASES.parent / "sizing" / "pair.spice").read_text().replace("XMPOL", "XMPOQ")
    with pytest.raises(size_table.SizeError, match="no device MPOL"):
        sizing.candidate_netlist(template, size_table.read_table(CASES / "pair.toml"))


def test_rescored_gain_by_hand():
    # 40 and 10 of 512: Wilson intervals 0.0577 to 0.1045 and 0.0106 to 0.0356
    gain, low, high = sizing.rescored_gain(40, 10, 512)
    assert gain == pytest.approx(30 / 512)
    assert low == pytest.approx(0.0586 - math.sqrt((0.0781 - 0.0577) ** 2 + (0.0356 - 0.0195) ** 2), abs=2e-4)
    assert low > 0
    gain, low, high = sizing.rescored_gain(12, 10, 512)
    assert low < 0 < high


@pytest.mark.parametrize("worst, uncovered", [("ss_n55C_1v62", None), ("ff_125C_1v98", "ff_125C_1v98")])
def test_uncovered_worst_condition(worst, uncovered):
    conditions = {condition.name: condition for condition in sizing.sizing_conditions()}
    best = Score({"ss_n55C_1v62": Flips(0.03, 1, 64, 1.0), "ff_125C_1v98": Flips(0.02, 1, 64, 1.0)})
    if worst == "ff_125C_1v98":
        best = Score({"ss_n55C_1v62": Flips(0.01, 1, 64, 1.0), "ff_125C_1v98": Flips(0.02, 1, 64, 1.0)})
    run = sizing.SizeRun("pso", [], (), (), [conditions["ss_n55C_1v62"]], best, best, None, [], (0.0, 0.0), 0, 0.0)
    assert run.uncovered == uncovered
