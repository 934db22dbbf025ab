import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from efmir.metrics import (ENROLMENT, ResponseError, Responses, bias, flips, offset_in_sigma, read_responses, uniqueness,
                           uniqueness_interval, wilson, worst_and_best, write_responses)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mc"


def test_three_instances_worked_by_hand():
    # enrolment 10, 01, 11: the pairs differ in 2, 1 and 1 of 2 bits, so 4 of 6
    responses = read_responses(CASES / "hand.csv")
    assert uniqueness(responses) == pytest.approx(4 / 6)
    assert bias(responses, ENROLMENT) == pytest.approx(4 / 6)
    # ss: instance 1 went 01 to 11; ff: 10, 01 and 11 all went to 00
    assert flips(responses, "ss_n55C_1v62") == pytest.approx(1 / 6)
    assert flips(responses, "ff_n55C_1v98") == pytest.approx(4 / 6)
    assert worst_and_best(responses) == (("ff_n55C_1v98", pytest.approx(4 / 6)), ("ss_n55C_1v62", pytest.approx(1 / 6)))


def test_three_chains_worked_by_hand():
    # four challenges a chain; enrolment 1010, 0110, 1111 differ pairwise in 2, 2 and 2 of 4 bits
    responses = read_responses(CASES / "chain_hand.csv")
    assert responses.width == 4
    assert uniqueness(responses) == pytest.approx(6 / 12)
    assert bias(responses, ENROLMENT) == pytest.approx(8 / 12)
    # ss: chain 1 went 0110 to 0111, chain 2 1111 to 1101
    assert flips(responses, "ss_n55C_1v62") == pytest.approx(2 / 12)


def tally(path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "puf_tally.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[0] == "uniqueness":
            found["uniqueness"] = Fraction(words[1])
        else:
            found[words[1]] = Fraction(words[2])
    return found


@pytest.mark.parametrize("case", ["hand", "drawn", "chain_hand"])
def test_the_tally_agrees_exactly(case):
    responses = read_responses(CASES / f"{case}.csv")
    counted = tally(CASES / f"{case}.csv")
    assert counted.pop("uniqueness") == Fraction(uniqueness(responses)).limit_denominator(10**6)
    assert counted == {condition: Fraction(flips(responses, condition)).limit_denominator(10**6)
                       for condition in responses.conditions if condition != ENROLMENT}


def words(rates):
    """Two instances of 4 bits, enrolled at 0000 and 1111, with the given number of flips at each condition."""
    table = {ENROLMENT: {0: (0, 0, 0, 0), 1: (1, 1, 1, 1)}}
    for condition, count in rates.items():
        first = tuple(1 if bit < count else 0 for bit in range(4))
        table[condition] = {0: first, 1: (1, 1, 1, 1)}
    return Responses(table, 4)


@pytest.mark.parametrize("rates", [
    {"ss_n55C_1v62": 3, "ff_n55C_1v98": 1},
    {"ss_n55C_1v62": 1, "ff_n55C_1v98": 3},
])
def test_worst_and_best_in_both_orders(rates):
    (worst, worst_rate), (best, best_rate) = worst_and_best(words(rates))
    assert rates[worst] == 3 and rates[best] == 1
    assert worst_rate == pytest.approx(3 / 8) and best_rate == pytest.approx(1 / 8)


def test_ties_go_to_the_first_name():
    (worst, _), (best, _) = worst_and_best(words({"ss_n55C_1v62": 2, "ff_n55C_1v98": 2}))
    assert worst == best == "ff_n55C_1v98"


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("instance,condition,bit0\n0,tt_025C_1v80,2\n", "cannot read"),
    ("instance,condition,bit0\n0,tt_025C_1v80,1\n1,tt_025C_1v80\n", "2 fields"),
    ("instance,condition,bit0\n0,ss_n55C_1v62,1\n1,ss_n55C_1v62,0\n", "no enrolment"),
    ("instance,condition,bit0\n0,tt_025C_1v80,1\n1,tt_025C_1v80,0\n0,ss_n55C_1v62,1\n", "other instances"),
    ("instance,condition,bit1\n0,tt_025C_1v80,1\n", "bit0"),
])
def test_garbled_responses_fail(tmp_path, text, message):
    path = tmp_path / "responses.csv"
    path.write_text(text)
    with pytest.raises(ResponseError, match=message):
        read_responses(path)


def test_missing_responses_fail(tmp_path):
    with pytest.raises(ResponseError, match="cannot read"):
        read_responses(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", ["", "instance,condition,bit0\n0,tt_025C_1v80,x\n", "instance,condition,bit0\n0,tt_025C_1v80,1\n"])
def test_the_tally_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "responses.csv"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "puf_tally.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 1


def run_tally(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "puf_tally.py"), *arguments], capture_output=True,
                          text=True)


@pytest.mark.parametrize("option", ["--help", "-h"])
def test_the_tally_gives_its_help(option):
    done = run_tally(option)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage: puf_tally.py") and "uniqueness at enrolment" in done.stdout


@pytest.mark.parametrize("arguments", [["--bogus", str(CASES / "hand.csv")], [], [str(CASES / "hand.csv")] * 2])
def test_the_tally_rejects_a_bad_command_line(arguments):
    done = run_tally(*arguments)
    assert done.returncode == 2
    assert done.stderr.startswith("usage: puf_tally.py") and done.stdout == ""


def test_the_tally_fails_on_a_missing_file(tmp_path):
    done = run_tally(str(tmp_path / "absent.csv"))
    assert done.returncode == 1
    assert "cannot read" in done.stderr and done.stdout == ""


# intervals

def test_wilson_interval_at_one_point():
    # 32 of 64: centre 0.5, half width 1.96 sqrt(0.25 / 64 + 1.96^2 / 16384) / (1 + 1.96^2 / 64) = 0.11898
    item = wilson(32, 64)
    assert (item.value, item.size) == (0.5, 64)
    assert item.low == pytest.approx(0.381021, abs=1e-6) and item.high == pytest.approx(0.618979, abs=1e-6)
    # none of 64: the upper end is (1.96^2 / 64) / (1 + 1.96^2 / 64) = 0.056624
    assert wilson(0, 64).high == pytest.approx(0.056624, abs=1e-6)


@pytest.mark.parametrize("count, total", [(65, 64), (-1, 64), (0, 0)])
def test_impossible_fractions_fail(count, total):
    with pytest.raises(ResponseError):
        wilson(count, total)


def test_uniqueness_interval_at_one_point():
    # words 00, 01, 11: distances 1, 2 and 1 of 2 bits. Leaving one out gives 0.5, 1.0 and 0.5, so the
    # jackknife variance is 2/3 (0.02778 + 0.11111 + 0.02778) = 0.11111 and the spread 0.33333
    words = {ENROLMENT: {0: (0, 0), 1: (0, 1), 2: (1, 1)}}
    item = uniqueness_interval(Responses(words, 2))
    assert item.value == pytest.approx(2 / 3)
    assert item.low == pytest.approx(2 / 3 - 1.959964 / 3, abs=1e-5)
    assert item.high == pytest.approx(2 / 3 + 1.959964 / 3, abs=1e-5)


def test_offset_in_sigma_at_one_point():
    # stdev of 1 to 6 is 1.870829; 1.96 / sqrt(2 x 5) = 0.619795, so sigma lies in 1.870829 / 1.619795 to
    # 1.870829 / 0.380205, and 0.2 / sigma in 0.2 / 4.920579 to 0.2 / 1.154979
    sigma, ratio = offset_in_sigma(-0.2, [1, 2, 3, 4, 5, 6])
    assert sigma.value == pytest.approx(1.870829, abs=1e-6)
    assert (sigma.low, sigma.high) == (pytest.approx(1.154979, abs=1e-6), pytest.approx(4.920579, abs=1e-6))
    assert ratio.value == pytest.approx(0.106904, abs=1e-6)
    assert (ratio.low, ratio.high) == (pytest.approx(0.040646, abs=1e-6), pytest.approx(0.173163, abs=1e-6))


@pytest.mark.parametrize("offsets", [[1.0, 1.0, 1.0], [1.0, 2.0]])
def test_sigma_of_too_few_or_equal_offsets_fails(offsets):
    with pytest.raises(ResponseError):
        offset_in_sigma(0.1, offsets)


def test_written_responses_read_back_and_tally(tmp_path):
    words = {"ss_n55C_1v62": {0: (1, 0), 1: (1, 1), 2: (0, 0)}, ENROLMENT: {0: (1, 0), 1: (0, 1), 2: (1, 1)}}
    path = tmp_path / "responses.csv"
    write_responses(path, words)
    assert path.read_text().splitlines()[1].split(",")[1] == ENROLMENT
    responses = read_responses(path)
    assert responses.words == words
    found = tally(path)
    assert found["uniqueness"] == Fraction(4, 6) and found["ss_n55C_1v62"] == Fraction(3, 6)
    assert not (tmp_path / "responses.partial").exists()


def test_words_of_two_widths_are_not_written(tmp_path):
    with pytest.raises(ResponseError, match="widths"):
        write_responses(tmp_path / "responses.csv", {ENROLMENT: {0: (1, 0), 1: (1,)}})
    assert not (tmp_path / "responses.csv").exists()
