* short_res
.subckt short_res a
xbody a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=0.82
.ends short_res
