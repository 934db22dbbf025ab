* efmir_latch_x1 cut short in the middle of a device line
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 VGND EN tail_right VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.3 as=0.0825 ps=0.83 w=0.5 l=0.15
Cw0 EN VGND
