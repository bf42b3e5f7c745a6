* expression_top
.subckt expression_top A
XR1 A 0 0 sky130_fd_pr__res_xhigh_po w={wres} l=50
.ends expression_top
