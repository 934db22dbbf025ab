* latch_x1 shape with three wiring capacitors on each storage node
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 left right VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 right left VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 left right VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 right left VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 Q left VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 QB right VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 tail EN VGND VGND sky130_fd_pr__nfet_01v8
+ w=0.84 l=0.15
Cw0 left VGND 0.1f
cw1 LEFT Q 200a
Cw2 left
+ right 3e-17 m=1
Cw3 right VGND 0.25fF
CW4 QB right 40A
Cw5 Q VGND 1.5f
.ends efmir_latch_x1
