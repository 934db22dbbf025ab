import shutil
import subprocess
from pathlib import Path

import pytest

from efmir.cells import ARBITER_X1, LATCH_X1, NANDSR_X1
from efmir.characterise import Arc, Figures
from efmir.corners import Corner
from efmir.verilog import write_verilog

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "models" / "tb_models.v"
RACE_BENCH = ROOT / "tests" / "cases" / "models" / "tb_race.v"
MODELS = [ROOT / "cells" / name / f"{name}.v" for name in ("efmir_latch_x1", "efmir_nandsr_x1")]
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)

# the committed views: the same bodies with specify blocks that efmir lib wrote
VIEWS = [ROOT / "verilog" / f"{name}.v" for name in ("efmir_latch_x1", "efmir_nandsr_x1")]

# Q and QB (or QN) of each instance after each step: latch RESPONSE 0, latch RESPONSE 1, SR RESPONSE 0, SR RESPONSE 1
EXPECTED = {
    "reset": "latch 00 00 sr 00 00",
    "evaluate": "latch 01 10 sr 01 10",
    "hold": "latch 01 10 sr 01 10",
    "sr_reset": "latch 01 10 sr 01 01",
    "sr_hold": "latch 01 10 sr 01 01",
    "sr_set": "latch 01 10 sr 10 10",
    "both_low": "latch 01 10 sr 00 00",
    "set_first": "latch 01 10 sr 01 01",
    "latch_reset": "latch 00 00 sr 01 01",
}

# Specify delays in ns of the views that the race bench simulates, close to
# those of the tt Liberty. The bench captures around the A => Q rise.
DELAYS = {
    LATCH_X1: {Arc("EN", False, "Q", False): 0.135, Arc("EN", False, "QB", False): 0.135},
    NANDSR_X1: {
        Arc("S_N", False, "Q", True): 0.278, Arc("S_N", False, "QN", True): 0.136, Arc("S_N", True, "QN", False): 0.185,
        Arc("R_N", False, "QN", True): 0.278, Arc("R_N", True, "Q", True): 0.136, Arc("R_N", False, "Q", False): 0.185,
    },
    ARBITER_X1: {
        Arc("A", True, "Q", True): 0.155, Arc("A", False, "Q", False): 0.175, Arc("A", False, "QN", True): 0.314,
        Arc("B", True, "QN", True): 0.155, Arc("B", False, "QN", False): 0.175, Arc("B", False, "Q", True): 0.314,
    },
}

# Q and QB (or QN) at each capture of the race bench: RESPONSE 0, RESPONSE 1,
# and for latch_x1 RESPONSE 1 with a resolution time of its own (4 ns)
RACE_EXPECTED = {
    "latch_reset": "00 00 00",
    "latch_short_before": "xx xx xx",
    "latch_short_after": "xx xx 10",
    "latch_before": "xx xx 10",
    "latch_after": "01 10 10",
    "latch_cleared": "00 00 00",
    "latch_left": "00 00 00",
    "latch_first_race_over": "xx xx 10",
    "latch_second_before": "xx xx 10",
    "latch_second_after": "01 10 10",
    "sr_reset": "00 00",
    "sr_before": "xx xx",
    "sr_after": "01 10",
    "sr_cleared": "00 00",
    "sr_set": "10 10",
    "sr_set_race_over": "10 10",
    "sr_apart": "10 10",
    "sr_apart_later": "10 10",
    "arbiter_reset": "00 00",
    "arbiter_together_before": "xx xx",
    "arbiter_together_after": "01 10",
    "arbiter_cleared": "00 00",
    "arbiter_window_before": "xx xx",
    "arbiter_window_after": "01 10",
    "arbiter_lead_early": "00 00",
    "arbiter_lead": "10 10",
    "arbiter_lead_held": "10 10",
    "arbiter_handed_over": "01 01",
    "arbiter_left": "01 01",
    "arbiter_left_race_over": "01 01",
}


def simulate(tmp_path, bench, sources, names):
    """{step: the rest of its line}. Icarus applies specify delays only with -gspecify."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    program = tmp_path / "models.vvp"
    subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(program), str(bench), *map(str, sources)], check=True)
    output = subprocess.run([vvp, "-n", str(program)], check=True, capture_output=True, text=True).stdout
    steps = {}
    for line in output.splitlines():
        name, _, rest = line.partition(" ")
        if name in names:
            steps[name] = rest
    return steps


def run_bench(tmp_path, sources):
    return simulate(tmp_path, BENCH, sources, EXPECTED)


def race_views(folder: Path, resolution_ns: str) -> list[Path]:
    """The three storing cells as efmir lib writes them, with DELAYS and the given RESOLUTION_NS."""
    views = []
    for cell, delays in DELAYS.items():
        figures = Figures(cell, TT, delay={arc: [[ns * 1e-9] * 5 for _ in range(5)] for arc, ns in delays.items()})
        path = folder / f"{cell.full_name}.v"
        write_verilog(path, ROOT / cell.folder / f"{cell.full_name}.v", figures, resolution_ns)
        views.append(path)
    return views


@pytest.mark.parametrize("sources", [MODELS, VIEWS], ids=["bodies", "views"])
def test_reset_evaluate_hold(tmp_path, sources):
    assert run_bench(tmp_path, sources) == EXPECTED


def test_bench_notices_a_model_that_ignores_response(tmp_path):
    broken = tmp_path / "efmir_latch_x1.v"
    broken.write_text(MODELS[0].read_text().replace("{RESPONSE, ~RESPONSE}", "2'b01"))
    steps = run_bench(tmp_path, [broken, MODELS[1]])
    assert steps["evaluate"] != EXPECTED["evaluate"]


@pytest.mark.parametrize("resolution_ns", ["17.62", "9.30"])
def test_races_read_x_until_the_resolution_time(tmp_path, resolution_ns):
    steps = simulate(tmp_path, RACE_BENCH, race_views(tmp_path, resolution_ns), {"resolution", *RACE_EXPECTED})
    assert steps.pop("resolution") == " ".join([resolution_ns] * 3)
    assert steps == RACE_EXPECTED


# A response given at once, and an arbiter with no window
@pytest.mark.parametrize("cell, old, new, step", [
    (0, "expired <= #(RESOLUTION_NS) change;", "expired <= change;", "latch_before"),
    (1, "expired <= #(RESOLUTION_NS) change;", "expired <= change;", "sr_before"),
    (2, "expired <= #(RESOLUTION_NS) change;", "expired <= change;", "arbiter_together_before"),
    (2, "RACE_WINDOW_NS = 0.1;", "RACE_WINDOW_NS = 0.0;", "arbiter_window_before"),
])
def test_race_bench_notices_a_broken_model(tmp_path, cell, old, new, step):
    views = race_views(tmp_path, "17.62")
    text = views[cell].read_text()
    assert old in text
    views[cell].write_text(text.replace(old, new))
    steps = simulate(tmp_path, RACE_BENCH, views, RACE_EXPECTED)
    assert steps[step] != RACE_EXPECTED[step]
