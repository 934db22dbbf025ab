# Storage nodes and layout offset of the latch types

## Layout offset

Run: `efmir offset --all` on the netlists that `signoff extract` wrote from the layouts of the commit that gives nandsr_x1 its PSO sizes, with the sigmas of `signoff run signoff/efmir.toml --only spec` on the same layouts. The arbiter_x1 lines are `efmir offset arbiter_x1` on the layout of the commit that gives it output buffers, with the sigmas of a spec run on that layout.

```
cell               corner           balance     sigma unit offset/sigma  limit
efmir_latch_x1     tt_025C_1v80     -0.0190    2.8638 uA         0.0066  0.015
efmir_latch_x1     ss_125C_1v62     -0.0112    1.7991 uA         0.0062  0.015
efmir_latch_x1     ss_n55C_1v62     -0.0103    1.5977 uA         0.0064  0.015
efmir_latch_x1     ff_n55C_1v98     -0.0288    4.3718 uA         0.0066  0.015
efmir_nandsr_x1    tt_025C_1v80     +0.0229    2.3131 uA         0.0099  0.015
efmir_nandsr_x1    ss_125C_1v62     +0.0122    1.4400 uA         0.0085  0.015
efmir_nandsr_x1    ss_n55C_1v62     +0.0142    1.3217 uA         0.0107  0.015
efmir_nandsr_x1    ff_n55C_1v98     +0.0376    3.6504 uA         0.0103  0.015
efmir_arbiter_x1   tt_025C_1v80     +0.4488   12.0335 ps         0.0373  0.015  (the arbiter's own +0.0890 ps, 0.0074 sigma)
efmir_arbiter_x1   ss_125C_1v62     +0.6901   22.4719 ps         0.0307  0.015  (the arbiter's own +0.1634 ps, 0.0073 sigma)
efmir_arbiter_x1   ss_n55C_1v62     +0.8837   22.6036 ps         0.0391  0.015  (the arbiter's own +0.1058 ps, 0.0047 sigma)
efmir_arbiter_x1   ff_n55C_1v98     +0.2993    7.0051 ps         0.0427  0.015  (the arbiter's own +0.0504 ps, 0.0072 sigma)
efmir_latch_x1: worst 0.0066 sigma at tt_025C_1v80, pass
efmir_nandsr_x1: worst 0.0107 sigma at ss_n55C_1v62, pass
efmir_arbiter_x1: worst 0.0427 sigma at ff_n55C_1v98, miss, listed: the chain's skew is mostly arbstage_x1's own: its A and B paths differ by 0.2 to 0.5 ps a stage, with the sign of the last stage's crossing (runs/storage.md)
```

latch_x1 and nandsr_x1 pass at every corner. nandsr_x1 keeps its floorplan. Before its PSO sizes its own-foot couplings differed by 0.011 fF and its S_N and R_N couplings by 0.004 fF, which cancelled to 0.008 to 0.013 sigma; with them the two differ by 0.0076 and 0.0045 fF (`runs/mirror.md`) and give 0.0085 to 0.0107 sigma.

arbiter_x1 misses and is listed. Its chain's skew is mostly that of arbstage_x1. With both outputs open and every skew bisected to 0.0015 ps, the nominal two-stage chain balanced at these skews (ps) before the arbiter had output buffers, with the arrival difference at the arbiter's inputs at no skew beside each:

| corner | challenge 00 | 10 | 01 | 11 |
|---|---|---|---|---|
| tt_025C_1v80 | +0.433 (+0.386) | +0.447 (+0.361) | -0.232 (-0.350) | -0.230 (-0.327) |
| ss_125C_1v62 | +0.630 (+0.506) | +0.688 (+0.474) | -0.289 (-0.455) | -0.288 (-0.425) |
| ss_n55C_1v62 | +0.782 (+0.760) | +0.883 (+0.738) | -0.525 (-0.685) | -0.579 (-0.667) |
| ff_n55C_1v98 | +0.297 (+0.275) | +0.298 (+0.258) | -0.178 (-0.256) | -0.178 (-0.239) |

The first stage's bit is the first digit. The arrival difference follows the second stage's crossing, so the two stages' A and B paths differ by about 0.2 to 0.4 ps each at tt, and the sign of the last crossing decides the lean. The arbiter adds 0.05 to 0.16 ps, 0.005 to 0.007 sigma, with or without its output buffers. arbstage_x1 has no map of mirrored nets, because C and its complement break its symmetry, so `efmir mirror` does not read it.

## latch_x1 before and after the redraw

The nominal balance current (uA) of the extracted cell with mismatch off, bisected 16 steps deep and read 5 ns after the release, with both outputs open, with the bench's 160 fF on Q, and with the same load on QB instead. A negative current means the cell leans toward Q = 1. Before is the layout of commit aa5b338, after that of commit 90dd3f7.

| corner | open, before | open, after | Q load, before | Q load, after | QB load, before | QB load, after |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | -0.1538 | -0.0190 | -0.2251 | -0.0806 | -0.0854 | +0.0425 |
| ss_125C_1v62 | -0.1011 | -0.0112 | -0.1440 | -0.0483 | -0.0620 | +0.0249 |
| ss_n55C_1v62 | -0.0894 | -0.0103 | -0.0747 | +0.0024 | -0.1060 | -0.0229 |
| ff_n55C_1v98 | -0.2124 | -0.0288 | -0.3862 | -0.1772 | -0.0425 | +0.1187 |

With both outputs open the lean fell from 0.05 sigma to 0.0065 sigma at every corner. What is left with one output loaded is mostly the load itself. The 160 fF on Q moves the balance by 0.04 to 0.15 uA toward Q = 1 at tt_025C_1v80, ss_125C_1v62 and ff_n55C_1v98, but by 0.013 uA toward Q = 0 at ss_n55C_1v62, and a load on QB does the opposite.

The redraw kept the width of 10 sites. EN now runs on two li1 lines, so its input capacitance at tt rose from 4.88 to 5.19 fF and the output energies of EN falling by 2 to 3%. The resolution time moved from 4.07 to 4.27 ns at tt_025C_1v80, 5.70 to 5.73 ns at ss_125C_1v62, 17.66 to 17.26 ns at ss_n55C_1v62 and 3.12 to 3.14 ns at ff_n55C_1v98 (`efmir lib` on both commits).

## Storage-node totals

Run: `efmir storage --all` on the same netlists, and `efmir storage arbiter_x1` on the layout with output buffers. nandsr_x1's totals were 1.83014 and 1.80993 fF before its PSO sizes, and arbiter_x1's 1.82124 and 1.83189 fF before its output buffers.

```
cell                 node      C fF   node      C fF   diff fF  limit fF  verdict
efmir_latch_x1       left   2.04273  right   2.04547   0.00274   0.05000  pass
efmir_nandsr_x1      left   1.81717  right   1.80139   0.01578   0.05000  pass
efmir_arbiter_x1     left   1.88306  right   1.89349   0.01043   0.05000  pass
```

Before the redraw latch_x1's totals were 1.92543 and 1.91782 fF, 0.00761 fF apart.
