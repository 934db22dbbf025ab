* a netlist that holds another cell only
.subckt efmir_nandsr_x1 S_N R_N Q QN VPWR VGND
Cw0 S_N VGND 4.188e-17
.ends
