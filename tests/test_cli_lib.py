import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir.cells import CELLS
from efmir.cli import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "efmir"\n')
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "efmir.limits.toml", tmp_path / "signoff")
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for cell in CELLS:
        shutil.copy(CASES / "liberty" / "latch_x1.lef", tmp_path / "build" / "lef" / f"{cell.full_name}.lef")
    monkeypatch.setenv("EFMIR_ROOT", str(tmp_path))
    return tmp_path


def lib(*arguments):
    return CliRunner().invoke(main, ["lib", "--jobs", "1", *arguments])


def test_missing_netlist_fails_and_writes_nothing(project):
    result = lib("--corner", "tt_025C_1v80")
    assert result.exit_code == 1
    assert "efmir_latch_x1.spice is missing; `efmir build latch_x1` writes it" in result.output
    assert not (project / "build" / "lib").exists()


def test_garbled_netlist_fails(project):
    shutil.copy(CASES / "characterise" / "garbled.spice", project / "build" / "extracted" / "efmir_latch_x1.spice")
    result = lib("--corner", "tt_025C_1v80")
    assert result.exit_code == 1
    assert "not a usable netlist" in result.output


def test_kit_not_on_this_machine_fails(project):
    result = lib("--kit", "nokit", "--corner", "tt_025C_1v80")
    assert result.exit_code == 1
    assert "kit 'nokit' has no combined model library" in result.output


def test_unknown_corner_fails(project):
    result = lib("--corner", "tt_nokit")
    assert result.exit_code == 1
    assert "unknown corner tt_nokit" in result.output


def test_missing_lef_fails(project):
    (project / "build" / "lef" / "efmir_nandsr_x1.lef").unlink()
    result = lib()
    assert result.exit_code == 1
    assert "efmir_nandsr_x1.lef" in result.output
