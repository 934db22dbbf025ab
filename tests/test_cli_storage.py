import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir.cli import main

CASES = Path(__file__).parent / "cases" / "storage"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "efmir"\n')
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    monkeypatch.setenv("EFMIR_ROOT", str(tmp_path))
    return tmp_path


def place(project, case, cell="efmir_latch_x1"):
    shutil.copy(CASES / f"{case}.spice", project / "build" / "extracted" / f"{cell}.spice")


def storage(*cells):
    return CliRunner().invoke(main, ["storage", *cells])


def test_matched_cell_passes(project):
    place(project, "hand_sum")
    result = storage("latch_x1")
    assert result.exit_code == 0, result.output
    row = next(line for line in result.output.splitlines() if line.startswith("efmir_latch_x1"))
    assert row.split() == ["efmir_latch_x1", "left", "0.33000", "right", "0.32000", "0.01000", "0.05000", "pass"]


@pytest.mark.parametrize("case", ["past_limit", "at_limit", "left_larger", "right_larger"])
def test_unmatched_cell_fails(project, case):
    place(project, case)
    result = storage("efmir_latch_x1")
    assert result.exit_code == 1
    assert "FAIL" in result.output


@pytest.mark.parametrize("case, message", [
    ("garbled_value", "line 7"),
    ("short_line", "line 7"),
    ("node_absent", "node left"),
])
def test_unreadable_netlist_fails(project, case, message):
    place(project, case)
    result = storage("latch_x1")
    assert result.exit_code == 1
    assert message in result.output


def test_missing_netlist_fails(project):
    place(project, "hand_sum")
    result = storage("latch_x1", "nandsr_x1")
    assert result.exit_code == 1
    assert "efmir_nandsr_x1.spice" in result.output
    assert "pass" in result.output


def test_netlist_of_another_cell_fails(project):
    place(project, "hand_sum", cell="efmir_nandsr_x1")
    result = storage("nandsr_x1")
    assert result.exit_code == 1
    assert "no .subckt efmir_nandsr_x1" in result.output


def test_unknown_cell_fails(project):
    result = storage("nokit_cell")
    assert result.exit_code != 0
    assert "nokit_cell" in result.output


def test_cell_without_storage_nodes_is_refused_by_name(project):
    result = storage("arbstage_x1")
    assert result.exit_code == 2
    assert "efmir_arbstage_x1 has no storage nodes" in result.output
