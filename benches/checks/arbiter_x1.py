#!/usr/bin/env python3
"""Second simulation of arbiter_x1's minimum pulse width against the tt Liberty.

signoff does not simulate constraints of a cell that has its own vectors, and
arbiter_x1 has them. This deck is written apart from the characteriser: B
wins, A rises to hold it, and a low pulse on B must hand the decision to A.
Two copies take the stated width and 70% of it. The first must hand over and
the second must not, as signoff would require of a stated pulse width.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from efmir.reference import ReferenceError, groups  # noqa: E402

CELL = "efmir_arbiter_x1"
SLEW_NS = 0.01
SHORT = 0.7


def stated_width(text: str) -> float:
    """The first entry, at the smallest slew, of pin B's low-pulse table, in ns."""
    cell = [body for name, body in groups(text, "cell") if name == CELL]
    pins = [body for name, body in groups(cell[0], "pin") if name == "B"] if cell else []
    for _, timing in groups(pins[0] if pins else "", "timing"):
        if 'timing_type : "min_pulse_width"' in timing:
            match = re.search(r'fall_constraint \("pulse_5"\) \{.*?values \("([^"]*)"\)', timing, re.S)
            if match:
                return float(match[1].split(",")[0])
    raise ReferenceError(f"the Liberty has no low-pulse width on B of {CELL}")


def deck(netlist: Path, library: Path, widths: list[float]) -> str:
    ramp = SLEW_NS / 0.6
    lines = [f"* {CELL} pulse width, second simulation", f'.lib "{library}" tt', f'.include "{netlist}"',
             ".temp 25", ".param vdd=1.8", "vpwr VPWR 0 1.8", "vgnd VGND 0 0",
             "va A 0 pwl(0 0 3n 0 3.01n 1.8)", "vb B 0 pwl(0 0 1n 0 1.01n 1.8)"]
    for index, width in enumerate(widths):
        # B low from 6 ns, its two ramps summed where they overlap
        start, low = 6.0, max(0.0, 1 - width / ramp)
        points = f"0 0 1n 0 1.01n 1.8 {start}n 1.8 {start + min(width, ramp):.6f}n {1.8 * low:.6f} " \
                 f"{start + max(width, ramp) + 1e-6:.6f}n {1.8 * low:.6f} {start + width + ramp + 2e-6:.6f}n 1.8"
        lines += [f"x{index} A B{index} Q{index} QN{index} VPWR VGND {CELL}", f"vb{index} B{index} 0 pwl({points})"]
    lines += [".control", "tran 2p 12n"]
    lines += [f"meas tran q{index} find v(Q{index}) at=11.9n" for index in range(len(widths))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[2])
    root = parser.parse_args().root

    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    liberty = root / "build" / "lib" / "efmir__tt_025C_1v80.lib"
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    for path in (netlist, liberty, library):
        if not path.is_file():
            print(f"{path} is missing", file=sys.stderr)
            return 1
    try:
        width = stated_width(liberty.read_text())
    except ReferenceError as error:
        print(error, file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text((library.parent / "spinit").read_text() + "\nset num_threads=1\n")
        Path(folder, "deck.sp").write_text(deck(netlist, library, [width, SHORT * width]))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder))
    found = {match[1]: float(match[2]) for match in re.finditer(r"^(q\d)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)}
    if done.returncode != 0 or set(found) != {"q0", "q1"}:
        print(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}", file=sys.stderr)
        return 1

    works, disturbed = found["q0"] > 0.9 * 1.8, found["q1"] < 0.1 * 1.8
    print(f"{CELL} low pulse on B at slew {SLEW_NS} ns: {width * 1e3:.1f} ps hands over "
          f"({'yes' if works else 'NO'}, Q at {found['q0']:.3f} V), {SHORT * width * 1e3:.1f} ps does not "
          f"({'yes' if disturbed else 'NO'}, Q at {found['q1']:.3f} V)")
    return 0 if works and disturbed else 1


if __name__ == "__main__":
    sys.exit(main())
