* storage nodes named x1_left and x1_right, so left and right are on no element
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 x1_left x1_right VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 x1_right x1_left VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 x1_left VGND 0.3f
Cw1 x1_right VGND 0.3f
.ends efmir_latch_x1
