import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir import cli
from efmir.cells import CELLS
from efmir.characterise import Arc, Figures
from efmir.cli import main
from efmir.puf import Resolution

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


# Every fit of one corner takes the same time, and ss_n55C_1v62's is the largest
RESOLUTION_NS = {"tt_025C_1v80": 4.1401, "ss_125C_1v62": 5.49, "ss_n55C_1v62": 17.6111, "ff_n55C_1v98": 3.08}


@pytest.fixture
def no_simulation(monkeypatch):
    """efmir lib with each ngspice session replaced by a stand-in."""
    def measure(cell, corner, netlist, folder, part, kit):
        return {}, set()

    def resolution(cell, conditions, netlist, folder, kit):
        return Resolution(0.5, 0.6, 0.3, 2.0, 0.1, 8, RESOLUTION_NS[conditions.name]), []

    def combine(cell, corner, results):
        return Figures(cell, corner, delay={Arc(cell.inputs[0], True, cell.outputs[0], True): [[1e-10] * 5 for _ in range(5)]})

    def write_liberty(path, corner, results, areas):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")

    for name, stand_in in (("measure", measure), ("resolution", resolution), ("combine", combine),
                           ("write_liberty", write_liberty), ("kit_section", lambda kit, section: ())):
        monkeypatch.setattr(cli, name, stand_in)


def test_verilog_takes_the_largest_resolution_of_every_corner(project, no_simulation):
    for cell in CELLS:
        (project / cell.folder).mkdir(parents=True)
        shutil.copy(ROOT / cell.folder / f"{cell.full_name}.v", project / cell.folder)
    result = lib()
    assert result.exit_code == 0, result.output
    for cell in CELLS:
        text = (project / "build" / "verilog" / f"{cell.full_name}.v").read_text()
        lines = [line.strip() for line in text.splitlines() if "RESOLUTION_NS =" in line]
        assert lines == (["parameter real RESOLUTION_NS = 17.62;"] if cell.reset else [])


def test_run_short_of_a_corner_writes_no_verilog(project, no_simulation):
    result = lib("--corner", "tt_025C_1v80", "--corner", "ss_n55C_1v62")
    assert result.exit_code == 1
    assert "Verilog not written: efmir_latch_x1 has no resolution fit at ss_125C_1v62, ff_n55C_1v98" in result.output
    assert (project / "build" / "lib" / "efmir__tt_025C_1v80.lib").exists()
    assert not (project / "build" / "verilog").exists()
