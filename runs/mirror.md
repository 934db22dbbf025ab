# Mirror image of the latch types

Run: `efmir mirror --all --top 4` on the netlists that `signoff extract` wrote from the layouts of the commit that gives nandsr_x1 its PSO sizes (latch_x1 as drawn at commit 90dd3f7, arbiter_x1 with the output buffers of the commit that adds them), with VPWR and VGND summed as one still net.

```
cell                 capacitance fF         area um2     perimeter um  devices without mirror
efmir_latch_x1              0.00167          0.00000          0.00000  0 of 13
efmir_nandsr_x1             0.00758          0.00000          0.00000  0 of 12
efmir_arbiter_x1            0.00995          0.00000          0.00000  0 of 20

cell               kind        model      nets                     value image                    value      diff  unit
efmir_latch_x1     capacitance -          EN-right               0.49264 EN-left                0.49097   0.00167  fF
efmir_latch_x1     capacitance -          VPWR+VGND-right        0.97168 VPWR+VGND-left         0.97061   0.00107  fF
efmir_nandsr_x1    capacitance -          left-mid_left          0.04789 mid_right-right        0.04031   0.00758  fF
efmir_nandsr_x1    capacitance -          left-S_N               0.11769 R_N-right              0.11316   0.00453  fF
efmir_nandsr_x1    capacitance -          VPWR+VGND-left         0.97188 VPWR+VGND-right        0.97007   0.00181  fF
efmir_nandsr_x1    capacitance -          VPWR+VGND-S_N          0.22507 VPWR+VGND-R_N          0.22338   0.00169  fF
efmir_arbiter_x1   capacitance -          mid_left-right         0.02031 left-mid_right         0.01036   0.00995  fF
efmir_arbiter_x1   capacitance -          VPWR+VGND-A            0.19924 VPWR+VGND-B            0.19656   0.00268  fF
efmir_arbiter_x1   capacitance -          VPWR+VGND-right        0.95868 VPWR+VGND-left         0.95653   0.00215  fF
efmir_arbiter_x1   capacitance -          A-left                 0.02291 B-right                0.02146   0.00145  fF
```

Every device of the three cells has its mirror, and the drain and source area and perimeter on each net equal those on its image, so every difference is in the wiring.

latch_x1 is left with 0.0017 fF more from EN to the right node than to the left and 0.0011 fF more from the rails to the right node. The layout before (commit aa5b338) differed in five couplings between moving nets, which the redraw made equal:

| coupling | left fF | right fF | before, difference fF | after, difference fF |
|---|---|---|---|---|
| storage node to its own foot | 0.0510 | 0.0397 | 0.0113 | 0 |
| storage node to EN | 0.4407 | 0.4506 | 0.0099 | 0.0017 |
| EN to the foot | 0.0048 | 0.0106 | 0.0058 | 0 |
| storage node to the rails | 0.9322 | 0.9277 | 0.0045 | 0.0011 |
| storage node to the other foot | 0.0062 | 0.0048 | 0.0014 | 0 |

The left and right columns are the layout before. Before its PSO sizes nandsr_x1's own-foot couplings differed by 0.011 fF and its S_N and R_N couplings to the nodes by 0.004 fF, yet its layout offset was 0.008 to 0.013 sigma. With them the two differ by 0.0076 and 0.0045 fF, and its layout offset is 0.0085 to 0.0107 sigma (`runs/storage.md`). arbiter_x1's couplings to the other foot differ by 0.0099 fF, and its own part of the chain's skew is 0.005 to 0.007 sigma.
