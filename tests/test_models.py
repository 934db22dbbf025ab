import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "models" / "tb_models.v"
MODELS = [ROOT / "cells" / name / f"{name}.v" for name in ("efmir_latch_x1", "efmir_nandsr_x1")]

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


def run_bench(tmp_path, sources):
    """{step: the rest of its line}. Icarus applies specify delays only with -gspecify."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    program = tmp_path / "models.vvp"
    subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(program), str(BENCH), *map(str, sources)], check=True)
    output = subprocess.run([vvp, "-n", str(program)], check=True, capture_output=True, text=True).stdout
    steps = {}
    for line in output.splitlines():
        name, _, rest = line.partition(" ")
        if name in EXPECTED:
            steps[name] = rest
    return steps


@pytest.mark.parametrize("sources", [MODELS, VIEWS], ids=["bodies", "views"])
def test_reset_evaluate_hold(tmp_path, sources):
    assert run_bench(tmp_path, sources) == EXPECTED


def test_bench_notices_a_model_that_ignores_response(tmp_path):
    broken = tmp_path / "efmir_latch_x1.v"
    broken.write_text(MODELS[0].read_text().replace("{RESPONSE, ~RESPONSE}", "2'b01"))
    steps = run_bench(tmp_path, [broken, MODELS[1]])
    assert steps["evaluate"] != EXPECTED["evaluate"]
