# Storage-node capacitance of the first two cells

Run: `efmir storage --all` on the netlists that `signoff extract` wrote from the layouts of this commit (parasitics "c").

| cell | left fF | right fF | difference fF | limit fF |
|---|---|---|---|---|
| efmir_latch_x1 | 1.92543 | 1.91782 | 0.00761 | 0.05 |
| efmir_nandsr_x1 | 1.83014 | 1.80993 | 0.02021 | 0.05 |

The left node of efmir_latch_x1 was also summed with awk straight from the extracted netlist, grouping its capacitors by the other terminal:

| other net | fF |
|---|---|
| EN | 0.4407 |
| Q | 0.0902 |
| VGND | 0.4973 |
| VPWR | 0.4349 |
| right | 0.4051 |
| tail_left | 0.0510 |
| tail_right | 0.0062 |
| sum | 1.9254 |

The sum agrees with the 1.92543 fF that `efmir storage` reports. EN couples to the two nodes alike (0.441 and 0.451 fF), because the EN line runs between the two node lines.
