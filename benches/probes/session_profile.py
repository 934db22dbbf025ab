#!/usr/bin/env python3
"""Transients, time points and wall time of ngspice sessions, each rerun alone on one thread."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

TIMEOUT_S = 7200
TRAN = re.compile(r"\s*tran\b", re.IGNORECASE)
QUIT = re.compile(r"\s*(quit|exit)\b", re.IGNORECASE)
COUNT = re.compile(r"^const\.profile_(transients|points)\s*=\s*(\S+)\s*$", re.MULTILINE)

# The totals live in the const plot because the decks run destroy all after their transients. They are
# made there before the first transient, since let can only update a const vector from another plot, and
# printed with print and numdgt, because $& substitution keeps only six digits.
START = ["setplot const", "let profile_transients = 0", "let profile_points = 0"]
AFTER_TRAN = ["let const.profile_transients = const.profile_transients + 1",
              "let const.profile_points = const.profile_points + length(time)"]
END = ["set numdgt=15", "print const.profile_transients", "print const.profile_points"]


class ProfileError(Exception):
    pass


def instrument(text: str) -> str:
    lines, blocks, transients = [], 0, 0
    control = quitted = False
    for line in text.splitlines():
        word = line.strip().lower()
        if control and word.startswith(".endc"):
            if not quitted:
                lines += END
            control = False
        elif control and QUIT.match(line):
            lines += END
            quitted = True
        lines.append(line)
        if word.startswith(".control"):
            lines += START
            control, quitted = True, False
            blocks += 1
        elif control and TRAN.match(line):
            lines += AFTER_TRAN
            transients += 1
    if control:
        raise ProfileError("the .control block has no .endc")
    if not blocks:
        raise ProfileError("the deck has no .control block")
    if not transients:
        raise ProfileError("the .control block runs no tran")
    return "\n".join(lines) + "\n"


def read_count(output: str) -> tuple[int, int]:
    found = {}
    for name, value in COUNT.findall(output):
        if name in found:
            raise ProfileError(f"the {name} count is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ProfileError(f"the {name} count cannot be read: {value}") from None
        if number != int(number) or number < 0:
            raise ProfileError(f"the {name} count is not a whole number: {value}")
        found[name] = int(number)
    if set(found) != {"transients", "points"}:
        raise ProfileError("ngspice printed no transient and time point count")
    return found["transients"], found["points"]


def profile(session: Path, scratch: Path) -> tuple[int, int, float]:
    for name in ("deck.sp", ".spiceinit"):
        if not (session / name).is_file():
            raise ProfileError(f"no {name} in {session}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ProfileError("ngspice is not on PATH")
    if scratch.exists():
        shutil.rmtree(scratch)
    shutil.copytree(session, scratch)
    deck = scratch / "deck.sp"
    deck.write_text(instrument(deck.read_text(errors="replace")))

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(scratch.resolve()))
    began = time.monotonic()
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ProfileError(f"ngspice did not finish in {TIMEOUT_S} s") from None
    seconds = time.monotonic() - began
    (scratch / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ProfileError(f"ngspice exited {done.returncode}; see {scratch / 'run.log'}")
    try:
        transients, points = read_count(done.stdout)
    except ProfileError as error:
        raise ProfileError(f"{error}; see {scratch / 'run.log'}") from None
    return transients, points, seconds


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Rerun ngspice sessions on one thread and count their transients "
                                                 "and time points.")
    parser.add_argument("--out", type=Path, required=True, help="folder for the scratch copies")
    parser.add_argument("sessions", type=Path, nargs="+", help="session folders holding deck.sp and .spiceinit")
    options = parser.parse_args(arguments)

    print("| session | transients | time points | seconds |")
    print("|---|---:|---:|---:|", flush=True)
    for number, session in enumerate(options.sessions, start=1):
        scratch = options.out / (f"{number:02d}-" + "-".join(session.resolve().parts[1:][-4:]))
        try:
            transients, points, seconds = profile(session, scratch)
        except (ProfileError, OSError) as error:
            print(f"session_profile: {session}: {error}", file=sys.stderr)
            return 1
        print(f"| {session} | {transients} | {points} | {seconds:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
