* garbled_top
.subckt garbled_top A
XR1 A mid 0 sky130_fd_pr__res_xhigh_po w=1.41 l=50
XR2 mid 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l 50
.ends garbled_top
