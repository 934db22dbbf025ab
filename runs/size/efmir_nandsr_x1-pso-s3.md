# efmir size nandsr_x1, PSO, seed 3

Written by `efmir size nandsr_x1 --algo pso --particles 20 --epochs 40 --stop-after 3 --seed 3 --rescore`, 20 particles by 40 epochs, stopped after epoch 3, 64 single-bit instances (seeds 128001 to 128064) on the schematic's netlist. 3707 ngspice sessions in 26.0 min.

Optimised at ss_125C_1v62, fs_125C_1v62, fs_n55C_1v62, tt_125C_1v62, ff_n55C_1v98, sf_n55C_1v62. The delay bound is 478.5 ps, from R_N to QN rise at ss_n55C_1v62 at the initial sizing, at a 0.05 ns input slew and 11.8 fF.

## Convergence

| epoch | best expected flips | candidates | new | rejected |
|---|---|---|---|---|
| 0 | 0.0297 | 20 | 20 | 18 |
| 1 | 0.0178 | 20 | 20 | 17 |
| 2 | 0.0178 | 20 | 20 | 14 |
| 3 | 0.0176 | 20 | 17 | 8 |

## Convergence, run 2

| epoch | best expected flips | candidates | new | rejected |
|---|---|---|---|---|
| 0 | 0.0611 | 20 | 20 | 18 |
| 1 | 0.0611 | 20 | 20 | 17 |
| 2 | 0.0346 | 20 | 18 | 14 |
| 3 | 0.0124 | 20 | 19 | 7 |

## Convergence, run 3

| epoch | best expected flips | candidates | new | rejected |
|---|---|---|---|---|
| 0 | 0.0611 | 20 | 20 | 18 |
| 1 | 0.0611 | 20 | 20 | 17 |
| 2 | 0.0346 | 20 | 18 | 14 |
| 3 | 0.0145 | 20 | 19 | 7 |

## Sizes

| variable | initial um | best um |
|---|---|---|
| cross_n.w | 0.60 | 0.60 |
| cross_p.w | 0.45 | 0.55 |
| input_n.w | 0.60 | 0.45 |
| input_n.l | 0.15 | 0.15 |
| input_p.w | 0.45 | 0.60 |
| out_n.w | 0.50 | 0.50 |
| out_p.w | 0.70 | 0.70 |

## Worst conditions over all twenty

| sizing | worst condition | expected flips | hard flips | leakage nW |
|---|---|---|---|---|
| initial | ss_125C_1v62 | 0.0910 | 6 of 64 | 0.390 |
| best | sf_n55C_1v62 | 0.0145 | 1 of 64 | 0.531 |

## Every condition

| condition | initial expected | initial hard | best expected | best hard |
|---|---|---|---|---|
| tt_n55C_1v62 | 0.0246 | 1 | 0.0109 | 1 |
| tt_n55C_1v98 | 0.0075 | 0 | 0.0118 | 1 |
| tt_125C_1v62 | 0.0547 | 4 | 0.0045 | 0 |
| tt_125C_1v98 | 0.0159 | 0 | 0.0078 | 0 |
| ss_n55C_1v62 | 0.0544 | 4 | 0.0123 | 1 |
| ss_n55C_1v98 | 0.0116 | 1 | 0.0104 | 1 |
| ss_125C_1v62 | 0.0910 | 6 | 0.0089 | 0 |
| ss_125C_1v98 | 0.0205 | 0 | 0.0047 | 0 |
| ff_n55C_1v62 | 0.0169 | 1 | 0.0103 | 1 |
| ff_n55C_1v98 | 0.0063 | 0 | 0.0124 | 0 |
| ff_125C_1v62 | 0.0207 | 0 | 0.0046 | 0 |
| ff_125C_1v98 | 0.0158 | 0 | 0.0123 | 1 |
| sf_n55C_1v62 | 0.0187 | 1 | 0.0145 | 1 |
| sf_n55C_1v98 | 0.0071 | 0 | 0.0118 | 1 |
| sf_125C_1v62 | 0.0220 | 0 | 0.0080 | 0 |
| sf_125C_1v98 | 0.0092 | 0 | 0.0078 | 0 |
| fs_n55C_1v62 | 0.0576 | 4 | 0.0112 | 1 |
| fs_n55C_1v98 | 0.0082 | 0 | 0.0105 | 1 |
| fs_125C_1v62 | 0.0901 | 6 | 0.0060 | 0 |
| fs_125C_1v98 | 0.0263 | 1 | 0.0073 | 0 |

## Re-scored on the extracted netlists

Hard flips of 512 single-bit instances (seeds 1024513 on), which the objective never used, at the worst condition of each sizing.

| condition | initial | best | gain | 95% interval | verdict |
|---|---|---|---|---|---|
| ss_125C_1v62 | 19 | 7 | +0.0234 | +0.0040 to +0.0448 | gain |
| sf_n55C_1v62 | 10 | 5 | +0.0098 | -0.0059 to +0.0268 | no gain |
