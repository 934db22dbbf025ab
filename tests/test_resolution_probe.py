import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "probes" / "resolution.py"
spec = importlib.util.spec_from_file_location("resolution", SCRIPT)
resolution = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resolution)


def test_first_output_to_cross_counts_in_either_order():
    log = "t_en = 2.0e-09\nt_q0 = 2.3e-09\nt_qb0 = 2.5e-09\nt_q1 = 2.6e-09\nt_qb1 = 2.4e-09\n"
    times = resolution.parse(log, 2)
    assert times[0] == pytest.approx(0.3e-9)
    assert times[1] == pytest.approx(0.4e-9)


def test_instance_with_no_crossing_is_unresolved():
    log = "t_en = 2e-09\n .meas tran t_q0 when v(q0)=0.9 rise=1 failed!\n .meas tran t_qb0 when v(qb0)=0.9 rise=1 failed!\n"
    assert resolution.parse(log, 1) == [None]


def test_measure_missing_from_the_log_fails():
    with pytest.raises(SystemExit):
        resolution.parse("t_en = 2e-09\n .meas tran t_q0 when v(q0)=0.9 rise=1 failed!\n", 1)


def test_run_without_enable_edge_fails():
    with pytest.raises(SystemExit):
        resolution.parse("t_q0 = 2.3e-09\n", 1)


def test_crossing_is_interpolated_and_rising_only():
    assert resolution.crossing([0, 1, 2], [0.0, 1.0, 2.0], 1.5) == pytest.approx(1.5)
    assert resolution.crossing([0, 1, 2], [2.0, 1.0, 0.0], 1.5) is None


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "instance0.txt"
    path.write_text("0 0 0\n")
    with pytest.raises(SystemExit):
        resolution.instance0_from_waveform(path, 0.9)
