#!/usr/bin/env python3
"""Second simulation of latch_x1's tt Liberty figures that signoff cannot simulate.

No Liberty function can say which output the evaluation leaves high, so
signoff finds no input sequence for the EN-falling arcs, their energy, the EN
capacitance or the leakage. This deck is written apart from the characteriser:
one copy of the extracted cell, EN raised to evaluate and dropped at the
stated slew and load. The output that falls is timed.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from efmir.reference import ReferenceError, liberty_table  # noqa: E402

CELL = "efmir_latch_x1"
SLEW_NS, LOAD_PF = 0.05, 0.005
TOLERANCE_PCT, TOLERANCE_PS = 5.0, 2.0

# energy, capacitance and leakage come from other windows and definitions, so
# they are held to 10%, which still catches a factor of 2
OTHER_PCT = 10.0


def deck(netlist: Path, library: Path) -> str:
    ramp = SLEW_NS / 0.6
    return f"""* {CELL} EN falling, second simulation
.lib "{library}" tt
.include "{netlist}"
.temp 25
.param vdd=1.8
x1 EN Q QB VPWR VGND {CELL}
vpwr VPWR 0 1.8
vgnd VGND 0 0
ven EN 0 pwl(0 0 1n 0 1.01n 1.8 11n 1.8 {11 + ramp:.6f}n 0)
cq Q 0 {LOAD_PF}p
cqb QB 0 {LOAD_PF}p
.control
tran 1p 16n
meas tran high_q find v(Q) at=10.9n
meas tran high_qb find v(QB) at=10.9n
meas tran fall_q trig v(EN) val=0.9 fall=1 td=10n targ v(Q) val=0.9 fall=1 td=10n
meas tran fall_qb trig v(EN) val=0.9 fall=1 td=10n targ v(QB) val=0.9 fall=1 td=10n
meas tran slew_q trig v(Q) val=1.44 fall=1 td=10n targ v(Q) val=0.36 fall=1 td=10n
meas tran slew_qb trig v(QB) val=1.44 fall=1 td=10n targ v(QB) val=0.36 fall=1 td=10n
let supply = -v(VPWR)*i(vpwr)
let drawn = -(v(VPWR)*i(vpwr) + v(EN)*i(ven))
meas tran charge integ i(ven) from=1n to=6n
meas tran standing_low find drawn at=0
meas tran standing_high avg drawn from=10n to=10.9n
meas tran energy integ supply from=11n to=15.5n
meas tran standing_after avg supply from=15.5n to=16n
quit
.endc
.end
"""


def within(ours_ns: float, table_ns: float) -> bool:
    """The library's tolerance for an arc: 5% or 2 ps, whichever is larger."""
    return abs(ours_ns - table_ns) <= max(TOLERANCE_PCT / 100 * abs(ours_ns), TOLERANCE_PS * 1e-3)


def near(ours: float, stated: float) -> bool:
    return abs(ours - stated) <= OTHER_PCT / 100 * abs(ours)


def attribute(text: str, pattern: str, what: str) -> float:
    match = re.search(pattern, text, re.S)
    if match is None:
        raise ReferenceError(f"the Liberty has no {what}")
    return float(match[1])


def values(text: str) -> dict[str, float]:
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        found[match[1].lower()] = float(match[2])
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    arguments = parser.parse_args()
    root = arguments.root

    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    liberty = root / "build" / "lib" / "efmir__tt_025C_1v80.lib"
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    for path in (netlist, liberty, library):
        if not path.is_file():
            print(f"{path} is missing", file=sys.stderr)
            return 1

    with tempfile.TemporaryDirectory() as folder:
        init = library.parent / "spinit"
        Path(folder, ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        Path(folder, "deck.sp").write_text(deck(netlist, library))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder))
    found = values(done.stdout)
    if done.returncode != 0 or not {"high_q", "high_qb"} <= found.keys():
        print(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}", file=sys.stderr)
        return 1

    # the output that the nominal cell left high is the one that falls
    pin = "Q" if found["high_q"] > found["high_qb"] else "QB"
    key = pin.lower()
    if f"fall_{key}" not in found or f"slew_{key}" not in found:
        print(f"{pin} did not fall after EN fell", file=sys.stderr)
        return 1

    text = liberty.read_text()
    cell = text[text.index(f'cell ("{CELL}")'):]
    energy = found["energy"] - found["standing_after"] * 4.5e-9
    try:
        rows = [
            (f"EN fall to {pin} cell_fall", "ps", found[f"fall_{key}"] * 1e12,
             liberty_table(text, CELL, pin, "EN", "cell_fall").at(SLEW_NS, LOAD_PF) * 1e3, within),
            (f"EN fall to {pin} fall_transition", "ps", found[f"slew_{key}"] * 1e12,
             liberty_table(text, CELL, pin, "EN", "fall_transition").at(SLEW_NS, LOAD_PF) * 1e3, within),
            (f"EN fall to {pin} fall_power", "fJ", energy * 1e15,
             liberty_table(text, CELL, pin, "EN", "fall_power", "internal_power").at(SLEW_NS, LOAD_PF) * 1e3, near),
            ("EN rise_capacitance", "fF", abs(found["charge"]) / 1.8 * 1e15,
             attribute(cell, r"rise_capacitance : ([-0-9.e]+);", "EN rise_capacitance") * 1e3, near),
            ("leakage when !EN", "pW", found["standing_low"] * 1e12,
             attribute(cell, r'when : "!EN";\s*value : ([-0-9.e]+);', "leakage when !EN") * 1e3, near),
            ("leakage when EN", "pW", found["standing_high"] * 1e12,
             attribute(cell, r'when : "EN";\s*value : ([-0-9.e]+);', "leakage when EN") * 1e3, near),
        ]
    except ReferenceError as error:
        print(f"{error}", file=sys.stderr)
        return 1

    failed = False
    for what, unit, ours, stated, test in rows:
        verdict = "agrees" if test(ours / 1e3 if unit == "ps" else ours, stated / 1e3 if unit == "ps" else stated) else "DIFFERS"
        failed = failed or verdict != "agrees"
        print(f"{CELL} {what} at slew {SLEW_NS} ns, load {LOAD_PF} pF: second simulation {ours:.4g} {unit}, "
              f"Liberty {stated:.4g} {unit}, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
