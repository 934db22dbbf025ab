#!/usr/bin/env python3
"""Writes drawn.csv beside this file: 16 instances of 8 bits with fixed draws, and three
corners that flip each bit with a set chance. Run it again to remake the case."""

import random
from pathlib import Path

rng = random.Random(20261220)
rows = ["instance,condition," + ",".join(f"bit{index}" for index in range(8))]
enrolment = {instance: [rng.randint(0, 1) for _ in range(8)] for instance in range(16)}
for condition, chance in (("tt_025C_1v80", 0), ("ss_125C_1v62", 0.05), ("ss_n55C_1v62", 0.1), ("ff_n55C_1v98", 0.02)):
    for instance in range(16):
        bits = [bit ^ (rng.random() < chance) for bit in enrolment[instance]]
        rows.append(f"{instance},{condition}," + ",".join(str(int(bit)) for bit in bits))
(Path(__file__).parent / "drawn.csv").write_text("\n".join(rows) + "\n")
