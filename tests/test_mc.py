import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir import mc, metrics, puf
from efmir.cells import ARBITER_X1, ARBSTAGE_X1, LATCH_X1
from efmir.cli import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "mc"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "efmir"\n')
    folder = tmp_path / LATCH_X1.folder
    folder.mkdir(parents=True)
    shutil.copy(ROOT / LATCH_X1.folder / "sizes.toml", folder)
    (tmp_path / "build" / "schematic").mkdir(parents=True)
    (tmp_path / "build" / "schematic" / "efmir_latch_x1.spice").write_text(".subckt efmir_latch_x1 EN Q QB VPWR VGND\n.ends\n")
    monkeypatch.setenv("EFMIR_ROOT", str(tmp_path))
    return tmp_path


def study(**changes):
    settings = dict(cell=LATCH_X1, process="ss", temp=-55.0, vdd=1.62, instances=64, word=8, seed=1, extracted=False)
    settings.update(changes)
    return mc.Study(**settings)


def run(*arguments):
    return CliRunner().invoke(main, ["mc", *arguments])


def test_condition_names_follow_the_specification():
    assert mc.condition_name("ss", -55, 1.62) == "ss_n55C_1v62"
    assert mc.condition_name("tt", 25, 1.8) == "tt_025C_1v80"
    assert mc.condition_name("ff", 125, 1.98) == "ff_125C_1v98"


def test_devices_are_counted_from_the_size_table():
    assert mc.device_count(ROOT / LATCH_X1.folder / "sizes.toml") == 13


@pytest.mark.parametrize("name, message", [
    ("garbled_sizes.toml", "garbled"),
    ("no_devices_sizes.toml", "no list of devices"),
    ("absent_sizes.toml", "cannot read"),
])
def test_bad_size_tables_fail(name, message):
    with pytest.raises(mc.McError, match=message):
        mc.device_count(CASES / name)


def test_a_word_past_the_device_budget_is_refused(project):
    assert mc.check(study(word=615), project) == 615 * 13
    with pytest.raises(mc.McError, match="past the 8000"):
        mc.check(study(word=616), project)


def test_unknown_corner_fails_and_writes_nothing(project):
    result = run("latch_x1", "--corner", "xx", "--temp", "25", "--vdd", "1.8")
    assert result.exit_code == 1
    assert "unknown corner 'xx'" in result.output
    assert not (project / "build" / "mc").exists()


def test_unknown_cell_fails(project):
    result = run("latch_x9", "--corner", "tt", "--temp", "25", "--vdd", "1.8")
    assert result.exit_code == 2
    assert "unknown cell 'latch_x9'" in result.output


def test_missing_extracted_netlist_names_its_build(project):
    result = run("latch_x1", "--corner", "tt", "--temp", "25", "--vdd", "1.8", "--extracted")
    assert result.exit_code == 1
    assert "build/extracted/efmir_latch_x1.spice is missing: signoff extract, through `efmir build latch_x1`" in result.output
    assert not (project / "build" / "mc").exists()


def test_garbled_size_table_fails_and_writes_nothing(project):
    shutil.copy(CASES / "garbled_sizes.toml", project / LATCH_X1.folder / "sizes.toml")
    result = run("latch_x1", "--corner", "tt", "--temp", "25", "--vdd", "1.8")
    assert result.exit_code == 1
    assert "garbled" in result.output
    assert not (project / "build" / "mc").exists()


def test_cells_without_a_race_are_refused(project):
    with pytest.raises(mc.McError, match="is no PUF bit"):
        mc.check(study(cell=ARBSTAGE_X1), project)


@pytest.fixture
def chain_project(project):
    for cell in (ARBSTAGE_X1, ARBITER_X1):
        folder = project / cell.folder
        folder.mkdir(parents=True)
        shutil.copy(ROOT / cell.folder / "sizes.toml", folder)
        ports = " ".join(cell.ports)
        (project / "build" / "schematic" / f"{cell.full_name}.spice").write_text(f".subckt {cell.full_name} {ports}\n.ends\n")
    return project


def test_a_chain_past_the_device_budget_is_refused(chain_project):
    assert mc.check(study(cell=ARBITER_X1, stages=332, word=8), chain_project) == 332 * 24 + 20
    with pytest.raises(mc.McError, match="a chain of 333 stages is 8012 devices, past the 8000"):
        mc.check(study(cell=ARBITER_X1, stages=333, word=8), chain_project)


def test_the_chain_takes_four_stages_unless_told(chain_project):
    assert mc.check(study(cell=ARBITER_X1), chain_project) == 4 * 24 + 20
    assert study(cell=ARBITER_X1).folder_name == "ss_n55C_1v62-w8-c4-i64-s1-schematic"
    assert study(cell=ARBITER_X1, stages=2, word=4).folder_name == "ss_n55C_1v62-w4-c2-i64-s1-schematic"


@pytest.mark.parametrize("changes, message", [
    (dict(cell=ARBITER_X1, stages=2, word=5), "has 4 challenges, fewer than --word 5"),
    (dict(cell=ARBITER_X1, stages=0), "--stages must be 1 or more"),
    (dict(stages=2), "only arbiter_x1 has one"),
])
def test_impossible_chain_studies_are_refused(chain_project, changes, message):
    with pytest.raises(mc.McError, match=message):
        mc.check(study(**changes), chain_project)


def test_a_missing_stage_netlist_is_named(chain_project):
    (chain_project / "build" / "schematic" / "efmir_arbstage_x1.spice").unlink()
    with pytest.raises(mc.McError, match="efmir_arbstage_x1.spice is missing"):
        mc.check(study(cell=ARBITER_X1), chain_project)


# summary

def figures(offset_ua):
    share = metrics.Interval(0.5, 0.4, 0.6, 512)
    sigma = metrics.Interval(1.0, 0.9, 1.1, 512)
    resolved = puf.Resolution(0.9, 0.88, 5.0, 1.0, 0.0, 8, 17.49)
    return {"bias": share, "flips": share, "uniqueness": share, "sigma_ua": sigma,
            "offset_in_sigma": metrics.Interval(abs(offset_ua), abs(offset_ua) / 1.1, abs(offset_ua) / 0.9, 512),
            "offset_ua": offset_ua, "resolution": resolved}


def test_summary_gives_a_measured_nominal_offset_as_a_number():
    text = mc.summary(study(), figures(-0.0747))
    assert "nominal offset -0.0747 uA" in text
    assert "offset over sigma 0.0747 (95% 0.0679 to 0.0830, n = 512)" in text


@pytest.mark.parametrize("offset_ua", [puf.step_ua(16) / 2, -puf.step_ua(16) / 2])
def test_summary_gives_a_nominal_offset_in_the_first_step_as_a_bound(offset_ua):
    text = mc.summary(study(), figures(offset_ua))
    assert "nominal offset below 0.00098 uA (one bisection step)" in text
    assert "offset over sigma below 0.00098 (one bisection step over sigma)" in text
    assert "0.0005" not in text


def test_summary_gives_an_offset_just_past_the_first_step_as_a_number():
    text = mc.summary(study(), figures(1.5 * puf.step_ua(16)))
    assert "nominal offset +0.0015 uA" in text


def chain_figures(offset_ps):
    share = metrics.Interval(0.5, 0.4, 0.6, 512)
    sigma = metrics.Interval(12.0, 10.0, 14.0, 64)
    return {"bias": share, "flips": share, "uniqueness": share, "sigma_ps": sigma,
            "offset_in_sigma": metrics.Interval(abs(offset_ps) / 12, abs(offset_ps) / 14, abs(offset_ps) / 10, 64),
            "offset_ps": offset_ps, "nominal_ps": {0: offset_ps, 1: 0.0}, "late_reads": 2,
            "resolution": puf.Resolution(0.2, 0.06, 2.2, 1.9, -0.1, 8, 3.171)}


def test_chain_summary_gives_the_nominal_offset_in_ps():
    chain = mc.chains.Chain(2, ((0, 0), (1, 0)))
    text = mc.chain_summary(study(cell=ARBITER_X1, stages=2, word=2), chain, chain_figures(-0.479))
    assert "nominal offset -0.479 ps, the largest of -0.479, +0.000 ps" in text
    assert "all but 1e-6 resolved 3.18 ns after the later arrival, where 2 responses were read" in text


@pytest.mark.parametrize("offset_ps", [0.09, -0.09])
def test_chain_summary_gives_an_offset_in_the_first_step_as_a_bound(offset_ps):
    chain = mc.chains.Chain(2, ((0, 0), (1, 0)))
    text = mc.chain_summary(study(cell=ARBITER_X1, stages=2, word=2), chain, chain_figures(offset_ps))
    assert "nominal offset below 0.19 ps (one bisection step)" in text
    assert "offset over sigma below 0.016 (one bisection step over sigma)" in text

