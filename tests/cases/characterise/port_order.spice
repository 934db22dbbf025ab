* efmir_latch_x1 with its outputs exchanged in the port list
.subckt efmir_latch_x1 EN QB Q VPWR VGND
X0 VGND EN tail_right VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw0 EN VGND 4.188e-17
.ends
