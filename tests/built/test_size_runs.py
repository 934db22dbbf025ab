"""Runs after `efmir build`: short PSO and ABC runs of efmir size on nandsr_x1, in a copy of the tree."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from efmir import size_table
from efmir.cells import NANDSR_X1

ROOT = Path(__file__).parent.parent.parent
KEPT = ("cells", "signoff", "efmir", "pyproject.toml", "build/schematic")


def copy_tree(target: Path) -> Path:
    for name in KEPT:
        source, copy = ROOT / name, target / name
        if source.is_dir():
            shutil.copytree(source, copy, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, copy)
    return target


@pytest.mark.parametrize("algo, population", [("pso", "--particles"), ("abc", "--sources")])
def test_short_run_writes_its_best_sizes_and_report(algo, population, tmp_path):
    tree = copy_tree(tmp_path / "tree")
    command = ["efmir", "--root", str(tree), "size", "nandsr_x1", "--algo", algo, population, "4", "--epochs", "2",
               "--seed", "3", "--instances", "8", "--jobs", "2"]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    # a run that finds a worse condition runs again, so the epochs come in threes
    epochs = re.findall(r"^\[size\] epoch (\d+): best", result.stdout, re.MULTILINE)
    assert epochs and epochs == ["0", "1", "2"] * (len(epochs) // 3)

    report = (tree / "runs" / "size" / f"efmir_nandsr_x1-{algo}-s3.md").read_text()
    rows = dict(re.findall(r"^\| (\w+\.[wl]) \| [0-9.]+ \| ([0-9.]+) \|$", report, re.MULTILINE))
    entries = size_table.read_table(tree / NANDSR_X1.folder / "sizes.toml")
    written = {f"{entry.name}.{key}": f"{entry.size(key):.2f}" for entry in entries for key in ("w", "l")}
    assert rows and all(written[name] == size for name, size in rows.items())
    drawn = size_table.schematic_sizes(tree / NANDSR_X1.folder / f"{NANDSR_X1.full_name}.sch")
    assert all(drawn[device] == (entry.w, entry.l) for entry in entries for device in entry.devices)
    assert len(re.findall(r"^\| \w+_\w+C_\dv\d\d \| ", report, re.MULTILINE)) == 20

    # every arc, initial then best, at both slow corners
    arcs = re.findall(r"^\| \w+ to \w+ (?:rise|fall) \| [0-9.]+, [0-9.]+ \| [0-9.]+, [0-9.]+ \|$", report, re.MULTILINE)
    assert len(arcs) == 6

    # every candidate's leakage is recorded, rejected ones too
    table = (tree / "build" / "size" / f"efmir_nandsr_x1-{algo}-s3" / "run0" / "candidates.csv").read_text().splitlines()
    new = sum(int(count) for count in re.findall(r"^\[size\] epoch \d+: best \S+, (\d+) new", result.stdout, re.MULTILINE)[:3])
    assert len(table) == new + 1
    assert all(float(row.split(",")[-1]) > 0 for row in table[1:])
