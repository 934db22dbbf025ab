# efmir size nandsr_x1, ABC, seed 3

Run: `efmir size nandsr_x1 --algo abc --sources 20 --limit 100 --epochs 40 --stop-after 5 --seed 3 --rescore`, 20 food sources by 40 epochs, stopped after epoch 5, 64 single-bit instances (seeds 128001 to 128064) on the schematic's netlist. 4535 ngspice sessions in 71.4 min.

Optimised at ss_125C_1v62, fs_125C_1v62, fs_n55C_1v62, tt_125C_1v62, ff_125C_1v98, ss_n55C_1v62. The delay bound is 478.5 ps, from R_N to QN rise at ss_n55C_1v62 at the initial sizing, at a 0.05 ns input slew and 11.8 fF.

## Convergence

| epoch | best expected flips | candidates | new | rejected |
|---|---|---|---|---|
| 0 | 0.0297 | 20 | 20 | 18 |
| 1 | 0.0253 | 40 | 15 | 7 |
| 2 | 0.0253 | 40 | 14 | 6 |
| 3 | 0.0253 | 40 | 15 | 13 |
| 4 | 0.0253 | 40 | 12 | 7 |
| 5 | 0.0235 | 40 | 14 | 8 |

## Convergence, run 2

| epoch | best expected flips | candidates | new | rejected |
|---|---|---|---|---|
| 0 | 0.0530 | 20 | 20 | 18 |
| 1 | 0.0530 | 40 | 14 | 6 |
| 2 | 0.0530 | 40 | 15 | 7 |
| 3 | 0.0409 | 40 | 16 | 14 |
| 4 | 0.0289 | 40 | 13 | 8 |
| 5 | 0.0285 | 40 | 15 | 8 |

## Convergence, run 3

| epoch | best expected flips | candidates | new | rejected |
|---|---|---|---|---|
| 0 | 0.0530 | 20 | 20 | 18 |
| 1 | 0.0530 | 40 | 14 | 6 |
| 2 | 0.0530 | 40 | 15 | 7 |
| 3 | 0.0409 | 40 | 16 | 14 |
| 4 | 0.0301 | 40 | 13 | 8 |
| 5 | 0.0301 | 40 | 15 | 8 |

## Sizes

| variable | initial um | best um |
|---|---|---|
| cross_n.w | 0.60 | 0.50 |
| cross_p.w | 0.45 | 0.65 |
| input_n.w | 0.60 | 0.55 |
| input_n.l | 0.15 | 0.20 |
| input_p.w | 0.45 | 0.60 |
| out_n.w | 0.50 | 0.50 |
| out_p.w | 0.70 | 0.65 |

## Worst conditions over all twenty

| sizing | worst condition | expected flips | hard flips | leakage nW |
|---|---|---|---|---|
| initial | ss_125C_1v62 | 0.0910 | 6 of 64 | 0.390 |
| best | ss_n55C_1v62 | 0.0301 | 2 of 64 | 0.543 |

## Every condition

| condition | initial expected | initial hard | best expected | best hard |
|---|---|---|---|---|
| tt_n55C_1v62 | 0.0246 | 1 | 0.0250 | 1 |
| tt_n55C_1v98 | 0.0075 | 0 | 0.0150 | 0 |
| tt_125C_1v62 | 0.0547 | 4 | 0.0214 | 1 |
| tt_125C_1v98 | 0.0159 | 0 | 0.0113 | 0 |
| ss_n55C_1v62 | 0.0544 | 4 | 0.0301 | 2 |
| ss_n55C_1v98 | 0.0116 | 1 | 0.0183 | 0 |
| ss_125C_1v62 | 0.0910 | 6 | 0.0270 | 1 |
| ss_125C_1v98 | 0.0205 | 0 | 0.0227 | 1 |
| ff_n55C_1v62 | 0.0169 | 1 | 0.0173 | 0 |
| ff_n55C_1v98 | 0.0063 | 0 | 0.0199 | 1 |
| ff_125C_1v62 | 0.0207 | 0 | 0.0159 | 0 |
| ff_125C_1v98 | 0.0158 | 0 | 0.0244 | 1 |
| sf_n55C_1v62 | 0.0187 | 1 | 0.0155 | 0 |
| sf_n55C_1v98 | 0.0071 | 0 | 0.0205 | 1 |
| sf_125C_1v62 | 0.0220 | 0 | 0.0169 | 1 |
| sf_125C_1v98 | 0.0092 | 0 | 0.0110 | 0 |
| fs_n55C_1v62 | 0.0576 | 4 | 0.0289 | 2 |
| fs_n55C_1v98 | 0.0082 | 0 | 0.0114 | 0 |
| fs_125C_1v62 | 0.0901 | 6 | 0.0283 | 1 |
| fs_125C_1v98 | 0.0263 | 1 | 0.0164 | 0 |

## Re-scored on the extracted netlists

Hard flips of 512 single-bit instances (seeds 1024513 on), which the objective never used, at the worst condition of each sizing.

| condition | initial | best | gain | 95% interval | verdict |
|---|---|---|---|---|---|
| ss_n55C_1v62 | 10 | 16 | -0.0117 | -0.0326 to +0.0083 | no gain |
| ss_125C_1v62 | 19 | 19 | +0.0000 | -0.0241 to +0.0241 | no gain |
