import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir import layout_offset as offsets
from efmir.cells import LATCH_X1, NANDSR_X1
from efmir.cli import main

CASES = Path(__file__).parent / "cases" / "offset"
ROOT = Path(__file__).parent.parent
CORNERS = ["tt_025C_1v80", "ss_125C_1v62", "ss_n55C_1v62", "ff_n55C_1v98"]


def sigmas(value=2.0):
    return {corner: value for corner in CORNERS}


# verdict

def test_just_past_the_limit_fails():
    balances = {corner: offsets.Reading(0.0) for corner in CORNERS}
    balances["ss_n55C_1v62"] = offsets.Reading(-0.01502 * 2.0)
    verdict = offsets.judge("efmir_latch_x1", CORNERS, balances, sigmas(), "uA")
    assert not verdict.passed
    assert verdict.worst.corner == "ss_n55C_1v62"


def test_at_the_limit_passes():
    balances = {corner: offsets.Reading(0.015 * 2.0) for corner in CORNERS}
    assert offsets.judge("efmir_latch_x1", CORNERS, balances, sigmas(), "uA").passed


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_worst_corner_in_both_orders(first, second):
    balances = {corner: offsets.Reading(0.0) for corner in CORNERS}
    balances["tt_025C_1v80"], balances["ff_n55C_1v98"] = offsets.Reading(first), offsets.Reading(second)
    verdict = offsets.judge("efmir_latch_x1", CORNERS, balances, sigmas(), "uA")
    larger = "tt_025C_1v80" if abs(first) > abs(second) else "ff_n55C_1v98"
    assert verdict.worst.corner == larger
    assert verdict.worst.in_sigma == pytest.approx(0.025)


def test_worst_corner_weighs_each_corner_by_its_own_sigma():
    balances = {corner: offsets.Reading(0.02) for corner in CORNERS}
    balances["ff_n55C_1v98"] = offsets.Reading(0.05)
    found = sigmas(2.0) | {"ff_n55C_1v98": 5.0, "ss_125C_1v62": 1.0}
    assert offsets.judge("efmir_latch_x1", CORNERS, balances, found, "uA").worst.corner == "ss_125C_1v62"


def test_missing_balance_fails():
    balances = {corner: offsets.Reading(0.0) for corner in CORNERS[:3]}
    with pytest.raises(offsets.OffsetError, match="no balance at ff_n55C_1v98"):
        offsets.judge("efmir_latch_x1", CORNERS, balances, sigmas(), "uA")


def test_missing_sigma_fails():
    balances = {corner: offsets.Reading(0.0) for corner in CORNERS}
    with pytest.raises(offsets.OffsetError, match="no sigma at ff_n55C_1v98"):
        offsets.judge("efmir_latch_x1", CORNERS, balances, offsets.read_sigmas(CASES / "no_ff.csv", LATCH_X1), "uA")


# sigmas

def test_least_sigma_of_the_samples():
    found = offsets.read_sigmas(CASES / "values.csv", LATCH_X1)
    assert found == {"tt_025C_1v80": 2.84372, "ss_125C_1v62": 1.79448, "ss_n55C_1v62": 1.62561,
                     "ff_n55C_1v98": 4.37621}
    assert offsets.read_sigmas(CASES / "values.csv", NANDSR_X1) == {"tt_025C_1v80": 1.85956}


def test_garbled_sigma_fails():
    with pytest.raises(offsets.OffsetError, match="line 6"):
        offsets.read_sigmas(CASES / "garbled_values.csv", LATCH_X1)


def test_missing_values_fail(tmp_path):
    with pytest.raises(offsets.OffsetError, match="run signoff first"):
        offsets.read_sigmas(tmp_path / "values.csv", LATCH_X1)
    (tmp_path / "values.csv").write_text("figure;corner;value\n")
    with pytest.raises(offsets.OffsetError, match="no row, where and value"):
        offsets.read_sigmas(tmp_path / "values.csv", LATCH_X1)


# command

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "efmir"\n')
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "efmir.limits.toml", tmp_path / "signoff")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", tmp_path / "values.csv")
    monkeypatch.setenv("EFMIR_ROOT", str(tmp_path))
    return tmp_path


def offset(*arguments):
    return CliRunner().invoke(main, ["offset", *arguments, "--sigmas", "values.csv", "--jobs", "1"])


def test_cut_off_netlist_fails(project):
    shutil.copy(CASES / "cut_off.spice", project / "build" / "extracted" / "efmir_latch_x1.spice")
    result = offset("latch_x1")
    assert result.exit_code == 1
    assert "efmir_latch_x1 at tt_025C_1v80" in result.output


def fixed(values):
    return lambda cell, root, corner, folder, kit: offsets.Reading(values[cell.full_name])


@pytest.mark.parametrize("value, code, word", [(0.01, 0, "pass"), (0.1, 1, "FAIL")])
def test_command_verdict(project, monkeypatch, value, code, word):
    monkeypatch.setattr(offsets, "balance", fixed({"efmir_latch_x1": value}))
    result = offset("latch_x1")
    assert result.exit_code == code, result.output
    assert result.output.splitlines()[-1].endswith(word)


@pytest.mark.parametrize("value, code, word", [(0.1, 0, "miss, listed"), (0.01, 1, "take it off LISTED_MISSES")])
def test_listed_miss(project, monkeypatch, value, code, word):
    monkeypatch.setattr(offsets, "balance", fixed({"efmir_latch_x1": value}))
    monkeypatch.setattr(offsets, "LISTED_MISSES", {"efmir_latch_x1": "a case"})
    result = offset("latch_x1")
    assert result.exit_code == code, result.output
    assert word in result.output.splitlines()[-1]
