* hier_top
.include hier_core.spice
.subckt hier_top VDD VSS OUT
XR0 VDD mid VSS sky130_fd_pr__res_xhigh_po w=1.41 l=20
Xcore mid OUT VSS hier_core
Xspare OUT VSS VSS hier_leg
.ends hier_top
