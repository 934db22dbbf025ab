# Time step of the timing runs

arbiter_x1's drive inverters give output edges of 13 to 20 ps at 0.5 fF. The timing runs of `efmir lib` stepped at 10 ps at most, and ngspice never took a shorter step, because its default charge tolerance (`chgtol`, 10 fC) is larger than any charge in these cells, so the truncation error never limited the step. Such an edge was read from two or three time points and came out 2 to 3 ps slow. The timing runs now set `chgtol=1e-18` and `trtol=0.125`, and the step limit stays at 10 ps.

## One deck

The extracted arbiter_x1 at ff_n55C_1v98, B falling through a 0.01 ns ramp with A high, from the state in which B won, both outputs at 0.5 fF. The Q rise and QN fall transitions (20% to 80%) and the number of time points of the 8 ns run:

| setting | Q rise (ps) | QN fall (ps) | time points |
|---|---:|---:|---:|
| 10 ps limit, default tolerances | 19.92 | 14.35 | 826 |
| 5 ps limit | 17.65 | 13.28 | 1,626 |
| 1 ps limit | 17.17 | 12.81 | 8,026 |
| 0.1 ps limit | 17.12 | 12.79 | 80,026 |
| 10 ps limit, `trtol=1` or `reltol=1e-4` alone, QN open | 19.93, 20.00 | | 827 |
| 10 ps limit, `chgtol=1e-18 trtol=1` | 17.19 | 12.86 | 1,169 |
| 10 ps limit, `chgtol=1e-18 trtol=0.5` | 17.21 | 12.86 | 1,321 |
| 10 ps limit, `chgtol=1e-18 trtol=0.125` | 17.15 | 12.80 | 1,697 |

In the rows with `chgtol=1e-18` the delay lies within 0.05 ps of the 0.1 ps run (247.03 ps). Tightening `trtol` or `reltol` alone keeps the same time points, because the charge tolerance is what holds the step.

## The whole library

`efmir lib` was run on the build of commit aba82fb with four settings, the last with the step limit halved and `trtol` cut eightfold, which halves the step on an edge of a trapezoidal run. The table gives, for each load column, the largest move of any delay and any transition entry against that last run, as a share of a tenth of the allowance (5% or 2 ps, whichever is larger), over all four corners and all cells.

| setting | delay, column 0 to 4 | transition, column 0 to 4 |
|---|---|---|
| 10 ps limit, default tolerances (the views before) | 2.31, 1.70, 1.22, 0.89, 0.67 | 13.83, 7.78, 3.52, 1.12, 0.23 |
| 10 ps limit, `chgtol=1e-18 trtol=0.5` | 0.13, 0.12, 0.13, 0.07, 0.03 | 3.23, 1.76, 0.96, 0.56, 0.23 |
| 10 ps limit, `chgtol=1e-18 trtol=0.125` (adopted) | 0.07, 0.05, 0.04, 0.03, 0.02 | 1.13, 0.78, 0.49, 0.33, 0.19 |
| 5 ps limit, `chgtol=1e-18 trtol=0.015625` | reference | reference |

With the adopted setting three entries lie past a tenth, all rise transitions of nandsr_x1 at ss_125C_1v62: Q from S_N at 1.5 ns and 0.5 fF (50.15 against 49.86 ps), QN from S_N at 0.01 ns and 0.5 fF (45.05 against 44.81 ps) and QN from R_N at 0.2 ns and 0.5 fF (46.17 against 45.92 ps). Energies moved by at most 0.30% and capacitances by at most 0.01% between the adopted setting and the reference. The reference run also moved the pulse widths (by up to 1.9%) and `efmir_resolution_ns` at ss_n55C_1v62 (13.61 to 13.10 ns), through the step limit of their own sessions, which this change leaves alone.

On the adopted setting `benches/checks/arbiter_light_load.py` (a fixed 2 ps step, checked at 1 ps) finds all 240 figures of arbiter_x1's 0.5 fF column within -0.3% to +0.7% of the tables, and the split bench all 800 of its figures within -0.2% to +0.1%.

## Cost

Six cores (taskset -c 2-7), the same build:

| run | before | after |
|---|---:|---:|
| `efmir lib`, wall | 112 s | 143 s |
| timing sessions, summed | 299 s | 411 s |
| split bench, two cores, wall | 58 s | 77 s |
| arbstage_x1 bench, summed | 46 s | 67 s |
| light-load bench, wall | | 15 s |
