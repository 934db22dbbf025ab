import json
import os
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir.cells import CELLS
from efmir.cli import main

CELL = "efmir_latch_x1"
OTHER = "efmir_nandsr_x1"

# the rest of the registry, built and up to date in every test
SETTLED = [cell.full_name for cell in CELLS if cell.full_name not in (CELL, OTHER)]

FAKE_HEAD = f"""#!{sys.executable}
import json, os, sys
from pathlib import Path
arguments = sys.argv[1:]
with open(os.environ["FAKE_LOG"], "a") as log:
    log.write(json.dumps({{"tool": Path(sys.argv[0]).name, "argv": arguments, "cwd": os.getcwd(),
                          "stdin_null": os.path.samestat(os.fstat(0), os.stat(os.devnull))}}) + "\\n")
"""

FAKES = {
    "xschem": """
        folder, name = Path(arguments[arguments.index("-o") + 1]), Path(arguments[-1]).stem
        (folder / f"{name}.spice").write_text(f".subckt {os.environ.get('FAKE_SUBCKT', name)} EN Q QB VPWR VGND\\n.ends\\n")
    """,
    "magic": """
        name = Path(arguments[-1]).stem
        print("magic: loading", name)
        for kind in os.environ.get("FAKE_MAGIC_WRITES", "gds,lef").split(","):
            if kind:
                Path(f"build/{kind}/{name}.{kind}").write_text(kind)
    """,
    "signoff": """
        print(f"fake signoff {arguments[0]}", flush=True)
        sys.exit(int(os.environ.get(f"FAKE_SIGNOFF_{arguments[0].upper()}", "0")))
    """,
}


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for name in (CELL, OTHER, *SETTLED):
        (root / "cells" / name).mkdir(parents=True)
        (root / "cells" / name / f"{name}.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
        (root / "cells" / name / f"{name}.tcl").write_text("quit -noprompt\n")
    (root / "pyproject.toml").write_text('[project]\nname = "efmir"\n')

    # the other cells are already built, after their sources
    an_hour_ago = time.time() - 3600
    for name in (OTHER, *SETTLED):
        for source in (root / "cells" / name).iterdir():
            os.utime(source, (an_hour_ago, an_hour_ago))
    for folder, ending in (("schematic", "spice"), ("gds", "gds"), ("lef", "lef")):
        (root / "build" / folder).mkdir(parents=True)
        for name in (OTHER, *SETTLED):
            (root / "build" / folder / f"{name}.{ending}").write_text(ending)

    kit = tmp_path / "pdk" / "sky130A" / "libs.tech"
    for rcfile in ("xschem/xschemrc", "magic/sky130A.magicrc"):
        (kit / rcfile).parent.mkdir(parents=True, exist_ok=True)
        (kit / rcfile).write_text("")

    monkeypatch.setenv("EFMIR_ROOT", str(root))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("FAKE_LOG", str(tmp_path / "calls.jsonl"))
    return root


def install_fakes(folder, monkeypatch, names=("xschem", "magic", "signoff")):
    folder.mkdir()
    for name in names:
        path = folder / name
        path.write_text(FAKE_HEAD + textwrap.dedent(FAKES[name]))
        path.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def calls(project):
    log = project.parent / "calls.jsonl"
    return [json.loads(line) for line in log.read_text().splitlines()] if log.exists() else []


def test_missing_tools_fail_before_anything_runs(project, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    started = []
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: started.append(args))

    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 1
    assert "not found on PATH: xschem, magic, signoff" in result.output
    assert started == []


def test_commands_and_signoff_status(project, tmp_path, monkeypatch, capfd):
    install_fakes(tmp_path / "bin", monkeypatch)
    monkeypatch.setenv("FAKE_SIGNOFF_RUN", "3")

    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 3, result.output
    assert "fake signoff extract" in capfd.readouterr().out
    assert (tmp_path / "home" / ".xschem").is_dir()
    assert "schematic took" in result.output and "layout took" in result.output

    kit = tmp_path / "pdk" / "sky130A" / "libs.tech"
    assert [(call["tool"], call["argv"]) for call in calls(project)] == [
        ("xschem", ["-n", "-s", "-q", "-x", "--rcfile", str(kit / "xschem" / "xschemrc"), "-o", "build/schematic",
                    "--tcl", "set top_is_subckt 1; set undo_type memory", f"cells/{CELL}/{CELL}.sch"]),
        ("magic", ["-dnull", "-noconsole", "-rcfile", str(kit / "magic" / "sky130A.magicrc"), f"cells/{CELL}/{CELL}.tcl"]),
        ("signoff", ["extract", "signoff/efmir.toml", CELL]),
        ("signoff", ["run", "signoff/efmir.toml", "--only", "drc,abutment,lvs,pex,lef,original"]),
    ]
    assert all(call["cwd"] == str(project) for call in calls(project))
    assert calls(project)[1]["stdin_null"]


def test_first_failing_signoff_status_is_returned(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    monkeypatch.setenv("FAKE_SIGNOFF_EXTRACT", "2")
    monkeypatch.setenv("FAKE_SIGNOFF_RUN", "1")
    result = CliRunner().invoke(main, ["build", CELL])
    assert result.exit_code == 2
    assert [call["argv"][0] for call in calls(project) if call["tool"] == "signoff"] == ["extract", "run"]


def test_no_signoff_needs_no_signoff_tool(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch, names=("xschem", "magic"))
    result = CliRunner().invoke(main, ["build", "--no-signoff", "latch_x1"])
    assert result.exit_code == 0, result.output
    assert [call["tool"] for call in calls(project)] == ["xschem", "magic"]


def test_wrong_subcircuit_name_fails(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    monkeypatch.setenv("FAKE_SUBCKT", "efmir_other")
    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 1
    assert f"holds no .subckt {CELL}" in result.output
    assert [call["tool"] for call in calls(project)] == ["xschem"]


def test_layout_without_lef_fails(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    monkeypatch.setenv("FAKE_MAGIC_WRITES", "gds")
    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 1
    assert f"not written: build/lef/{CELL}.lef" in result.output
    assert "magic: loading" in result.output
    assert "signoff" not in [call["tool"] for call in calls(project)]


def test_stale_gds_fails(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    monkeypatch.setenv("FAKE_MAGIC_WRITES", "lef")
    old = project / "build" / "gds" / f"{CELL}.gds"
    old.write_text("gds")
    an_hour_ago = time.time() - 3600
    os.utime(old, (an_hour_ago, an_hour_ago))

    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 1
    assert f"not written: build/gds/{CELL}.gds" in result.output


def test_missing_schematic_fails(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    (project / "cells" / CELL / f"{CELL}.sch").unlink()
    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 1
    assert f"cells/{CELL}/{CELL}.sch is missing" in result.output
    assert calls(project) == []


def test_other_cells_out_of_date_are_built_before_signoff(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    (project / "build" / "gds" / f"{OTHER}.gds").unlink()
    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 0, result.output
    assert f"[{OTHER}] also built" in result.output
    built = [Path(call["argv"][-1]).stem for call in calls(project) if call["tool"] == "magic"]
    assert built == [CELL, OTHER]
    assert ["extract", "signoff/efmir.toml", CELL, OTHER] in [call["argv"] for call in calls(project)]


def test_other_cell_with_newer_source_is_built(project, tmp_path, monkeypatch):
    install_fakes(tmp_path / "bin", monkeypatch)
    (project / "cells" / OTHER / f"{OTHER}.tcl").write_text("quit -noprompt\n")
    result = CliRunner().invoke(main, ["build", "latch_x1"])
    assert result.exit_code == 0, result.output
    assert f"[{OTHER}] also built" in result.output
