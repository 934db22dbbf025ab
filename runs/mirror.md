# Mirror image of the latch types

Run: `efmir mirror --all` on the netlists in `build/extracted`. `efmir storage --all` on the same netlists gives the totals of `runs/storage.md`.

```
cell                 capacitance fF         area um2     perimeter um  devices without mirror
efmir_latch_x1              0.08798          0.00000          0.00000  0 of 13
efmir_nandsr_x1             0.08481          0.00000          0.00000  0 of 12
efmir_arbiter_x1            0.07627          0.00000          0.00000  0 of 12

cell               kind        model      nets                 value image                value      diff  unit
efmir_latch_x1     capacitance -          left-VGND          0.49730 right-VGND         0.40932   0.08798  fF
efmir_latch_x1     capacitance -          right-VPWR         0.51833 left-VPWR          0.43486   0.08347  fF
efmir_latch_x1     capacitance -          left-tail_left     0.05102 right-tail_right   0.03973   0.01129  fF
efmir_nandsr_x1    capacitance -          left-VGND          0.49896 right-VGND         0.41415   0.08481  fF
efmir_nandsr_x1    capacitance -          right-VPWR         0.54569 left-VPWR          0.46394   0.08175  fF
efmir_nandsr_x1    capacitance -          S_N-VPWR           0.11635 R_N-VPWR           0.10444   0.01191  fF
efmir_arbiter_x1   capacitance -          right-VGND         0.49371 left-VGND          0.41744   0.07627  fF
efmir_arbiter_x1   capacitance -          left-VPWR          0.56544 right-VPWR         0.49156   0.07388  fF
efmir_arbiter_x1   capacitance -          A-VPWR             0.10689 B-VPWR             0.09041   0.01648  fF
```

Every device of the three cells has its mirror, and the drain and source area and perimeter on each net equal those on its image. The differences are all in the wiring. In each cell one storage node couples about 0.08 fF more to VGND and the other about as much more to VPWR, so the two nearly cancel in the storage-node totals of `efmir storage`. For efmir_latch_x1 the signed differences of the six pairs on a storage node add up to the 0.00761 fF of that run.
