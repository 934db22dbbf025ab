* storage nodes exactly 0.05 fF apart
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 left right VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 right left VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 left VGND 3.5e-16
Cw1 right VGND 300a
.ends efmir_latch_x1
