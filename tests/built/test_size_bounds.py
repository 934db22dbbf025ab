"""Runs after `efmir build`: every cell drawn with every sizing variable at its lower bound, at its upper bound,
and at the two alternations of them must pass signoff's drc, abutment and lvs."""

import shutil
import subprocess
from pathlib import Path

import pytest

from efmir import size_table
from efmir.cells import CELLS

ROOT = Path(__file__).parent.parent.parent
KEPT = ("cells", "signoff", "tests", "lef", "lib", "verilog", "efmir", "pyproject.toml", "Makefile", "block")


def copy_tree(target: Path) -> Path:
    for name in KEPT:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        elif source.exists():
            shutil.copy(source, target / name)
    return target


# Alternate bounds put neighbouring gates at different widths, which the
# strips must step between
@pytest.mark.parametrize("side", ["lower", "upper", "alternate", "alternate reversed"])
def test_every_cell_draws_its_bounds(side, tmp_path):
    tree = copy_tree(tmp_path / "tree")
    for cell in CELLS:
        table = tree / cell.folder / "sizes.toml"
        entries = size_table.read_table(table)
        chosen = size_table.variables(entries)
        upper = {"lower": [False] * len(chosen), "upper": [True] * len(chosen),
                 "alternate": [index % 2 == 1 for index in range(len(chosen))],
                 "alternate reversed": [index % 2 == 0 for index in range(len(chosen))]}[side]
        sizes = tuple(variable.upper if high else variable.lower for variable, high in zip(chosen, upper))
        changed = size_table.apply(entries, chosen, sizes)
        size_table.write_table(table, changed)
        size_table.write_schematic(tree / cell.folder / f"{cell.full_name}.sch", changed)

    names = [cell.full_name for cell in CELLS]
    steps = [["efmir", "--root", str(tree), "build", "--all", "--no-signoff"],
             ["signoff", "extract", "signoff/efmir.toml", *names],
             ["signoff", "run", "signoff/efmir.toml", "--only", "drc,abutment,lvs"]]
    for command in steps:
        result = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=900)
        assert result.returncode == 0, f"{' '.join(command)}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}"
    verdict = result.stdout.strip().splitlines()[-1]
    assert verdict.startswith("SIGNOFF PARTIAL"), verdict
    for check in ("drc", "abutment", "lvs"):
        assert any(line.split()[:2] == ["PASS", check] for line in result.stdout.splitlines()), result.stdout[-3000:]
