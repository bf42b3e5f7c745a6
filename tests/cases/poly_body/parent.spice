* count_top
.subckt count_top VDD VSS OUT
XR0 VDD mid VSS sky130_fd_pr__res_xhigh_po w=1.41 l=20
Xdiv mid OUT VSS leaf_divider
Xspare OUT VSS VSS leaf_arm
.ends count_top
