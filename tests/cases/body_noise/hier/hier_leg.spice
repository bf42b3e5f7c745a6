* hier_leg
.subckt hier_leg TOP BOT SUB
Xm1 TOP TOP inner SUB sky130_fd_pr__nfet_01v8 w=1 l=1
XR1 inner BOT SUB sky130_fd_pr__res_xhigh_po w=2 l=40 m=1
Cinner inner SUB 1p
.ends hier_leg
