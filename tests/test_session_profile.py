import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "probes" / "session_profile.py"
spec = importlib.util.spec_from_file_location("session_profile", SCRIPT)
session_profile = importlib.util.module_from_spec(spec)
spec.loader.exec_module(session_profile)

DECK = """* two transients
v1 a 0 1
r1 a 0 1k
.control
tran 10p 30n
meas tran va find v(a) at=1n
destroy all
  TRAN 5p 6n
destroy all
quit
.endc
.end
"""


def test_each_tran_is_counted_and_the_totals_print_before_quit():
    lines = session_profile.instrument(DECK).splitlines()
    control = lines.index(".control")
    assert lines[control + 1:control + 4] == session_profile.START
    for tran in ("tran 10p 30n", "  TRAN 5p 6n"):
        at = lines.index(tran)
        assert lines[at + 1:at + 3] == session_profile.AFTER_TRAN
    assert lines.index("meas tran va find v(a) at=1n") == lines.index("tran 10p 30n") + 3
    quit = lines.index("quit")
    assert lines[quit - 3:quit] == session_profile.END
    assert lines.count(session_profile.END[-1]) == 1


def test_a_deck_without_quit_prints_before_endc():
    lines = session_profile.instrument(DECK.replace("quit\n", "")).splitlines()
    endc = lines.index(".endc")
    assert lines[endc - 3:endc] == session_profile.END


@pytest.mark.parametrize("text, message", [
    ("* no control\nv1 a 0 1\n.tran 10p 30n\n.end\n", "no .control"),
    ("* no tran\nv1 a 0 1\n.control\nop\nmeas tran va find v(a) at=1n\nquit\n.endc\n.end\n", "no tran"),
    ("* open\nv1 a 0 1\n.control\ntran 10p 30n\n", "no .endc"),
])
def test_a_deck_that_cannot_be_counted_fails(text, message):
    with pytest.raises(session_profile.ProfileError, match=message):
        session_profile.instrument(text)


def test_the_count_is_read_from_the_log():
    log = "pulse_0_0 = 1.2\nconst.profile_transients = 4.000000000000000e+00\n" \
          "const.profile_points = 1.425900000000000e+04\nngspice-45 done\n"
    assert session_profile.read_count(log) == (4, 14259)


@pytest.mark.parametrize("log, message", [
    ("ngspice-45 done\n", "no transient"),
    ("const.profile_transients = 4.000000000000000e+00\n", "no transient"),
    ("const.profile_transients = 4\nconst.profile_points = 1.42e+0x\n", "cannot be read"),
    ("const.profile_transients = 4\nconst.profile_points = 1425.5\n", "whole number"),
    ("const.profile_transients = 4\nconst.profile_points = 14\nconst.profile_points = 14\n", "twice"),
])
def test_a_missing_or_garbled_count_fails(log, message):
    with pytest.raises(session_profile.ProfileError, match=message):
        session_profile.read_count(log)


def test_a_folder_without_a_deck_fails(tmp_path, capsys):
    (tmp_path / "session").mkdir()
    assert session_profile.main(["--out", str(tmp_path / "out"), str(tmp_path / "session")]) == 1
    assert "no deck.sp" in capsys.readouterr().err
