* left storage node with 0.07 fF more to VGND and 0.07 fF less to VPWR, which the still rails cancel
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 tail_left EN VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.83 as=0.2 ps=1.3 w=0.5 l=0.15
X1 VGND EN tail_right VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.3 as=0.0825 ps=0.83 w=0.5 l=0.15
X2 left right tail_left VGND sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.0825 ps=0.83 w=0.5 l=0.15
X3 tail_right left right VGND sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.83 as=0.1325 ps=1.53 w=0.5 l=0.15
X4 left right VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.07762 pd=0.795 as=0.07425 ps=0.78 w=0.45 l=0.15
X5 VPWR left right VPWR sky130_fd_pr__pfet_01v8 ad=0.07425 pd=0.78 as=0.07762 ps=0.795 w=0.45 l=0.15
X6 right EN left VPWR sky130_fd_pr__pfet_01v8 ad=0.07762 pd=0.795 as=0.07762 ps=0.795 w=0.45 l=0.15
X7 Q left VGND VGND sky130_fd_pr__nfet_01v8
+ ad=0.1325 pd=1.53 as=0.2 ps=1.3 w=0.5 l=0.15
X8 VGND right QB VGND sky130_fd_pr__nfet_01v8
+ ad=0.2 pd=1.3 as=0.1325 ps=1.53 w=0.5 l=0.15
Cw0 left VGND 0.37f
Cw1 VGND right 0.1f
Cw2 right VGND 200a
Cw3 left right 0.1f
Cw4 EN left 0.25f
Cw5 EN right 0.25f
Cw6 Q left 0.05f
Cw7 QB right 5e-17
Cw8 EN VGND 0.2f
Cw9 left VPWR 0.03f
Cw10 right VPWR 0.1f
.ends efmir_latch_x1
