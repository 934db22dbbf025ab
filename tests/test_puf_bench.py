from pathlib import Path

import pytest

from efmir import puf_bench

CASES = Path(__file__).parent / "cases" / "puf"

SETTINGS = {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".", "SIGNOFF_CORNER": "ss_n55C_1v62",
            "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-55", "SIGNOFF_VDD": "1.62"}


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return monkeypatch


def test_usage_needs_one_cell(capsys):
    assert puf_bench.main([]) == 2


def test_a_run_without_signoff_settings_fails(monkeypatch, capsys):
    for name in [*SETTINGS, "SIGNOFF_HEADER"]:
        monkeypatch.delenv(name, raising=False)
    assert puf_bench.main(["latch_x1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("header, message", [
    ("no_switch_header.spice", "MC_MM_SWITCH"),
    ("garbled_seed_header.spice", "cannot read the seed"),
    ("absent_header.spice", "cannot read the header"),
])
def test_bad_headers_fail(signoff_run, capsys, header, message):
    signoff_run.setenv("SIGNOFF_HEADER", str(CASES / header))
    assert puf_bench.main(["latch_x1"]) == 1
    assert message in capsys.readouterr().err


def test_garbled_temperature_fails(signoff_run, capsys):
    signoff_run.setenv("SIGNOFF_HEADER", str(CASES / "sample_header.spice"))
    signoff_run.setenv("SIGNOFF_TEMP", "cold")
    assert puf_bench.main(["latch_x1"]) == 1
    assert "SIGNOFF_TEMP is 'cold'" in capsys.readouterr().err


def test_unknown_cell_fails(signoff_run, capsys):
    signoff_run.setenv("SIGNOFF_HEADER", str(CASES / "sample_header.spice"))
    assert puf_bench.main(["latch_x9"]) == 1
    assert "unknown cell 'latch_x9'" in capsys.readouterr().err
