* left storage node 0.07 fF heavier than right
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 left right VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 right left VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 left VGND 0.37f
Cw1 right VGND 0.3f
.ends efmir_latch_x1
