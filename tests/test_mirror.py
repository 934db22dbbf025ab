import shutil
from decimal import Decimal
from pathlib import Path

import pytest
from click.testing import CliRunner

from efmir.cells import LATCH_X1
from efmir.cli import main
from efmir.mirror import check_mirror
from efmir.storage_cap import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases" / "mirror"


def check(case, mirrored=LATCH_X1.mirrored):
    return check_mirror(read_netlist(CASES / f"{case}.spice").circuit("efmir_latch_x1"), mirrored)


def test_mirrored_cell_has_no_difference():
    found = check("mirrored")
    assert found.differences and all(difference.size == 0 for difference in found.differences)
    assert {difference.kind for difference in found.differences} == {"capacitance", "area", "perimeter"}
    assert not found.unmatched
    assert len(found.devices) == 9
    assert all(found.largest(5)[kind] == [] for kind in ("capacitance", "area", "perimeter", "device"))
    assert found.figures() == {"capacitance": 0, "area": 0, "perimeter": 0, "device": 0}


def test_equaliser_is_its_own_mirror():
    match = next(match for match in check("mirrored").devices if match.device.name == "X6")
    assert match.mirror is match.device


@pytest.mark.parametrize("case, heavy, light", [
    ("left_heavy", ("left", "VGND"), ("right", "VGND")),
    ("right_heavy", ("right", "VGND"), ("left", "VGND")),
])
def test_unequal_capacitor(case, heavy, light):
    found = check(case)
    largest = found.largest(2)["capacitance"]
    assert len(largest) == 1
    assert largest[0].nets == heavy and largest[0].image == light
    assert largest[0].values == (Decimal("0.37"), Decimal("0.3"))
    assert found.figures()["capacitance"] == Decimal("0.07")
    assert found.differences[0] == largest[0]


def test_wider_device_has_no_mirror():
    found = check("wide_device")
    assert [match.device.name for match in found.unmatched] == ["X2", "X3"]
    assert found.figures()["device"] == 2


def test_device_with_crossed_terminals_has_no_mirror():
    found = check("crossed_device")
    assert [match.device.name for match in found.unmatched] == ["X4", "X5"]
    assert next(match for match in found.unmatched if match.device.name == "X4").wanted == ("right", "left", "VPWR", "VPWR")


def test_diffusion_on_one_node():
    found = check("node_diffusion")
    largest = found.largest(3)
    assert [(difference.model, difference.nets, difference.size) for difference in largest["area"]] == [
        ("sky130_fd_pr__nfet_01v8", ("left",), Decimal("0.02"))]
    assert largest["perimeter"] == largest["capacitance"] == largest["device"] == []


@pytest.mark.parametrize("case, mirrored, message", [
    ("absent", LATCH_X1.mirrored, "cannot read"),
    ("garbled", LATCH_X1.mirrored, "line 17"),
    ("mirrored", (("left", "right"), ("tail_left", "tail_rigth")), "tail_rigth"),
    ("no_source_area", LATCH_X1.mirrored, "line 6: X3: no as="),
    ("mirrored", (), "no map"),
])
def test_unreadable_case_fails(case, mirrored, message):
    with pytest.raises(NetlistError, match=message):
        check(case, mirrored)


def test_command(tmp_path, monkeypatch):
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "efmir"\n')
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "left_heavy.spice", tmp_path / "build" / "extracted" / "efmir_latch_x1.spice")
    monkeypatch.setenv("EFMIR_ROOT", str(tmp_path))

    result = CliRunner().invoke(main, ["mirror", "latch_x1", "--top", "1"])
    assert result.exit_code == 0, result.output
    row = next(line for line in result.output.splitlines() if "capacitance" in line and "VPWR+VGND-left" in line)
    assert row.split() == ["efmir_latch_x1", "capacitance", "-", "VPWR+VGND-left", "0.37000", "VPWR+VGND-right",
                           "0.30000", "0.07000", "fF"]

    result = CliRunner().invoke(main, ["mirror", "latch_x1", "arbstage_x1"])
    assert result.exit_code == 1
    assert "efmir_arbstage_x1: the cell has no map" in result.output


# VPWR and VGND hold still through the race, so only a node's sum over both can lean the cell
def test_still_rails_are_summed():
    circuit = read_netlist(CASES / "rails_split.spice").circuit("efmir_latch_x1")
    apart = check_mirror(circuit, LATCH_X1.mirrored)
    assert apart.figures()["capacitance"] == Decimal("0.07")
    summed = check_mirror(circuit, LATCH_X1.mirrored, ("VPWR", "VGND"))
    assert summed.figures()["capacitance"] == 0
    assert ("VPWR+VGND", "left") in [difference.nets for difference in summed.differences]


def test_still_net_in_the_map_fails():
    circuit = read_netlist(CASES / "mirrored.spice").circuit("efmir_latch_x1")
    with pytest.raises(NetlistError, match="cannot hold still"):
        check_mirror(circuit, LATCH_X1.mirrored, ("left",))
