# Resolution time of efmir_latch_x1 under mismatch

Run: `python3 benches/probes/resolution.py --corner CORNER --seed SEED` on the netlist that `signoff extract` wrote from the layout of this commit. Each run is one ngspice session on one thread with 64 instances of the cell, the kit's `_mm` models and a fixed seed. Q carries 3 fF and QB is open. The time is taken from EN rising through half the supply to the first output through half the supply.

| corner | seed | least ps | median ps | greatest ps | unresolved after 8 ns |
|---|---|---|---|---|---|
| tt_025C_1v80 | 7 | 98.8 | 176.1 | 253.9 | 0 |
| ss_125C_1v62 | 7 | 148.1 | 262.0 | 400.5 | 0 |
| ss_n55C_1v62 | 7 | 144.7 | 316.6 | 1689.4 | 0 |
| ss_n55C_1v62 | 8 | 178.2 | 317.1 | 1435.0 | 0 |

At ss, -55 C the slowest of 64 instances takes five times the median, because the instances with the least offset regenerate longest where the pfet is weakest. The tail grows without bound as the offset goes to zero, so a larger sample finds slower instances.

Instance 0 at tt (seed 7) was read a second time from its waveform, by linear interpolation of the written samples, apart from ngspice's `.meas`. Both give 188.4 ps.
