* efmir_latch_x1 cut off after its devices: no capacitors and no .ends
.subckt efmir_latch_x1 EN Q QB VPWR VGND
X0 VGND EN tail_right VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.3 as=0.0825 ps=0.83 w=0.5 l=0.15
X1 tail_right left right VGND sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.83 as=0.1325 ps=1.53 w=0.5 l=0.15
X2 VGND left Q VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.3 as=0.1325 ps=1.53 w=0.5 l=0.15
X3 tail_left EN VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.83 as=0.2 ps=1.3 w=0.5 l=0.15
X4 VPWR left Q VPWR sky130_fd_pr__pfet_01v8 ad=0.1855 pd=1.93 as=0.1855 ps=1.93 w=0.7 l=0.15
X5 QB right VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1855 pd=1.93 as=0.1855 ps=1.93 w=0.7 l=0.15
X6 QB right VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.2 ps=1.3 w=0.5 l=0.15
X7 right EN left VPWR sky130_fd_pr__pfet_01v8 ad=0.07762 pd=0.795 as=0.07762 ps=0.795 w=0.45 l=0.15
X8 left right tail_left VGND sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.0825 ps=0.83 w=0.5 l=0.15
X9 VPWR EN left VPWR sky130_fd_pr__pfet_01v8 ad=0.07425 pd=0.78 as=0.11925 ps=1.43 w=0.45 l=0.15
X10 left right VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.07762 pd=0.795 as=0.07425 ps=0.78 w=0.45 l=0.15
X11 VPWR left right VPWR sky130_fd_pr__pfet_01v8 ad=0.07425 pd=0.78 as=0.07762 ps=0.795 w=0.45 l=0.15
X12 right EN VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.11925 pd=1.43 as=0.07425 ps=0.78 w=0.45 l=0.15
