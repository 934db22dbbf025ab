# Sizing studies of nandsr_x1

Both studies ran `efmir size nandsr_x1` with seed 3, 64 single-bit instances (seeds 128001 to 128064) and `--rescore`, each in a copy of the tree, ABC on the code of commit be20357 and PSO on that of commit 0927a8b, which differ only in the first words of the report and in what a run does when its last repeat still finds a worse condition. The generated reports are `runs/size/efmir_nandsr_x1-pso-s3.md` and `runs/size/efmir_nandsr_x1-abc-s3.md`.

## Cost

One nandsr_x1 candidate costs its arcs at both slow corners (14 sessions, about 9 s on one core) and, if the delay bound accepts it, one session of 64 balance currents at enrolment and at each searched condition (about 14 s each). Early in a run most random candidates are slower than the bound (18 of the first 20), so they cost only their arcs. A full run of 40 epochs did not fit beside the other work, so both runs stop early (`--stop-after`), and the rest stays in `signoff/pending`. From the epochs that ran, one run of 40 epochs would take about 2 hours of PSO or 3 hours of ABC on three cores, and every repeat with a worse condition runs the search again.

Both runs started from twenty random points. Since then the first particle or food source of every run is the initial sizing, because a short run on the adopted sizes (4 particles by 2 epochs) found every random candidate slower than the new, tighter bound (456.8 ps). The other nineteen starting points are the same draws as before.

## The search space

Both studies searched seven variables of nandsr_x1: the widths of the cross, input and output devices and the length of the input nfets, which the size table then allowed from 0.15 to 0.20 um. After the runs, drawing the cell at alternate bounds showed that an input nfet of 0.20 um beside a wider cross nfet cannot be drawn (poly.7 and poly.4 at the mid contact), so that range is now the single point 0.15 um. The best ABC sizing used L = 0.20 um, and the best PSO sizing, which nandsr_x1 has taken, uses 0.15 um.

## What the runs found

The delay bound is 478.5 ps (R_N to QN rising at ss_n55C_1v62 on the schematic's netlist). The initial sizing is worst at ss_125C_1v62, with an expected flip rate of 0.091 (6 of 64 hard flips), and the four screened conditions are ss_125C_1v62, fs_125C_1v62, fs_n55C_1v62 and tt_125C_1v62.

Every run repeated. The best sizing of four conditions was worst at a fifth, and the best of five at a sixth (ABC: ff_125C_1v98, then ss_n55C_1v62). The objective on the search's own 64 instances fell from 0.091 to 0.030, but on 512 new instances of the extracted netlists the best ABC sizing flipped 16 bits at ss_n55C_1v62 against the initial 10, and 19 against 19 at ss_125C_1v62, so no gain. The gain lies inside its interval, so it is reported as no gain. The best ABC sizing leaked 0.543 nW against 0.390 nW, and its extracted arcs (worst 549.1 ps) stayed inside the extracted initial worst (556.2 ps).

The PSO run repeated twice as well (with ff_n55C_1v98, then sf_n55C_1v62) and ended covered, its best worst at sf_n55C_1v62 with an expected flip rate of 0.0145 (1 of 64). On 512 new instances of the extracted netlists it flipped 7 bits at ss_125C_1v62 against the initial 19, a gain of 0.023 (95% interval 0.004 to 0.045), and 5 against 10 at sf_n55C_1v62 (0.010, interval -0.006 to 0.027, no gain). Its extracted arcs are faster than the initial ones (worst 525.6 against 556.2 ps, S_N to Q rising at ss_n55C_1v62), so the bound holds on the extracted cell too, taken the same way. The schematic's bound of 478.5 ps does not apply to extracted arcs, which the wiring slows by about 16%. The run gained outside its interval with every arc inside the bound, so nandsr_x1 now has its sizes: cross nfets 0.60 um, cross pfets 0.55 um (from 0.45), input nfets 0.45 um (from 0.60), input pfets 0.60 um (from 0.45), outputs unchanged. The leakage at tt rose from 0.390 to 0.531 nW.

## A longer PSO attempt

A first PSO run with `--stop-after 10` on three cores was ended in its third search by killing its processes, to leave time for CI, so it wrote no report. Its printed progress, best expected flip rate by epoch:

| search | conditions | epoch 0 | 1 | 2 | 3 | 4 | 5 | 6 to 10 | best sizing's worst condition |
|---|---|---|---|---|---|---|---|---|---|
| first | the screened four | 0.0297 | 0.0178 | 0.0178 | 0.0176 | 0.0163 | 0.0163 | 0.0160 | ff_n55C_1v98 |
| second | and ff_n55C_1v98 | 0.0611 | 0.0611 | 0.0346 | 0.0124 | 0.0121 | 0.0121 | 0.0121 | sf_n55C_1v62 |
| third | and sf_n55C_1v62 | 0.0611 | 0.0611 | 0.0346 | stopped | | | | |

The first search took 1,793 s and the second 2,334 s on three cores, and the later epochs got cheaper as more candidates came from the cache (5 new of 20 in epoch 10). The run with `--stop-after 3` printed the same values for epochs 0 to 3 on six cores, so the path does not depend on the number of workers.

## nandsr_x1 with the PSO sizes

The adopted sizes were drawn with cross.tcl's width steps at the mid contacts, which pass drc, abutment and lvs, and `efmir lib`, the views and the three puf benches were run again (`runs/puf-benches.md`). Against the sizes before, the least sigma of each corner rose by 21 to 28% (2.31 against 1.86 uA at tt) and the nominal offset moved by at most 0.005 uA, so offset_in_sigma is 0.004 to 0.051 against 0.0004 to 0.066. The layout offset is 0.0085 to 0.0107 sigma, inside the gate. The bench's flips are 0 in every corner of sample 2 but 5 and 4 of 64 at the two ss corners of sample 1, against 1 to 4 of 64 in each sample before, so on 64 bits a sample the benches cannot tell the two sizings apart, and only the 512-bit re-score above shows the gain at ss_125C_1v62.
