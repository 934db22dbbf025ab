"""Runs after `efmir build`: efmir mc by command on the schematic netlist, a short study."""

import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

from efmir import metrics

ROOT = Path(__file__).parent.parent.parent
RUN = ROOT / "build" / "mc" / "efmir_latch_x1" / "ss_n55C_1v62-w2-i8-s1-schematic"


def test_mc_runs_a_word_study():
    done = subprocess.run([sys.executable, "-m", "efmir", "mc", "latch_x1", "--corner", "ss", "--temp", "-55",
                           "--vdd", "1.62", "--instances", "8", "--word", "2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    for figure in ("bias", "stability (flips)", "uniqueness", "offset over sigma"):
        assert re.search(rf"^{re.escape(figure)} +[0-9.]+ \(95% [0-9.]+ to [0-9.]+, n = \d+\)", done.stdout, re.MULTILINE)

    # mismatch must act: the instances differ, and so do their offsets
    responses = metrics.read_responses(RUN / "responses.csv")
    assert responses.conditions == ["ss_n55C_1v62", "tt_025C_1v80"]
    assert 0 < metrics.uniqueness(responses) < 1
    sigma = float(re.search(r"^sigma +([0-9.]+)", done.stdout, re.MULTILINE)[1])
    assert sigma > 0.5

    # the tally, which imports nothing from efmir, must agree exactly
    tally = subprocess.run([sys.executable, str(ROOT / "tools" / "puf_tally.py"), str(RUN / "responses.csv")],
                           capture_output=True, text=True, check=True).stdout
    counted = re.search(r"^uniqueness (\d+)/(\d+)", tally, re.MULTILINE)
    assert Fraction(int(counted[1]), int(counted[2])) == Fraction(metrics.uniqueness(responses)).limit_denominator(10 ** 6)
    flips = re.search(r"^flips ss_n55C_1v62 (\d+)/(\d+)", tally, re.MULTILINE)
    assert int(flips[1]) / int(flips[2]) == metrics.flips(responses, "ss_n55C_1v62")


CHAIN_RUN = ROOT / "build" / "mc" / "efmir_arbiter_x1" / "tt_025C_1v80-w2-c2-i6-s1-schematic"


def test_mc_runs_a_chain_study():
    done = subprocess.run([sys.executable, "-m", "efmir", "mc", "arbiter_x1", "--corner", "tt", "--temp", "25",
                           "--vdd", "1.8", "--instances", "6", "--word", "2", "--stages", "2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^\[mc\] challenges from seed \d+, C of the first stage first: [01]{2} [01]{2}$", done.stdout,
                     re.MULTILINE)
    sigma = float(re.search(r"^sigma +([0-9.]+)", done.stdout, re.MULTILINE)[1])
    assert sigma > 1
    responses = metrics.read_responses(CHAIN_RUN / "responses.csv")
    assert responses.conditions == ["tt_025C_1v80"] and responses.width == 2
    assert 0 < metrics.uniqueness(responses) < 1
    tally = subprocess.run([sys.executable, str(ROOT / "tools" / "puf_tally.py"), str(CHAIN_RUN / "responses.csv")],
                           capture_output=True, text=True, check=True).stdout
    counted = re.search(r"^uniqueness (\d+)/(\d+)", tally, re.MULTILINE)
    assert Fraction(int(counted[1]), int(counted[2])) == Fraction(metrics.uniqueness(responses)).limit_denominator(10 ** 6)


def test_mc_refuses_a_chain_past_the_device_limit():
    done = subprocess.run([sys.executable, "-m", "efmir", "mc", "arbiter_x1", "--corner", "tt", "--temp", "25",
                           "--vdd", "1.8", "--stages", "400"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "a chain of 400 stages is 9620 devices, past the 8000 of one session" in done.stderr
