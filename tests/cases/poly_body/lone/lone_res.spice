* lone_res
.subckt lone_res a
xbody a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=50
.ends lone_res
