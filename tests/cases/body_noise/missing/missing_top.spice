* missing_top
.subckt missing_top A
XR1 A mid 0 sky130_fd_pr__res_xhigh_po w=1.41 l=50
Xrest mid 0 missing_bias
.ends missing_top
