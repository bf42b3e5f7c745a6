* iq_filter
.subckt iq_filter IN OUT VSS
xrf IN OUT VSS sky130_fd_pr__res_xhigh_po w=1.41 l=900
xcf OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends iq_filter
