"""The delay bound's load pin against the hs Liberty of the sky130hs platform."""

import re

from efmir.delay_bound import INV_1_A_PF
from efmir.reference import HS_LIBERTY, flow_file, groups

CELL = "sky130_fd_sc_hs__inv_1"


def test_inv_1_input_capacitance_is_the_liberty_value():
    text = flow_file(HS_LIBERTY).read_text()
    assert re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', text), "the Liberty's load unit is not 1 pF"

    # The file is about 72 MB, so only the cell's own stretch is walked for groups
    start = re.search(rf'\bcell\s*\(\s*"{CELL}"\s*\)', text)
    assert start, f"{HS_LIBERTY} has no cell {CELL}"
    after = re.compile(r"\bcell\s*\(").search(text, start.end())
    cells = groups(text[start.start():after.start() if after else len(text)], "cell")
    assert [name for name, _ in cells] == [CELL]

    pins = [body for name, body in groups(cells[0][1], "pin") if name == "A"]
    assert len(pins) == 1, f"{CELL} has {len(pins)} pins named A"
    values = re.findall(r"^\s*capacitance\s*:\s*([^;\s]+)\s*;", pins[0], re.MULTILINE)
    assert len(values) == 1, f"pin A of {CELL} states {len(values)} capacitances"
    assert float(values[0]) == INV_1_A_PF
