* hier_core
.include hier_leg.spice
.subckt hier_core IN OUT VSS
XRA IN tap VSS sky130_fd_pr__res_xhigh_po
* wide upper arm
+ w = 1.41 l = 100
XRB tap OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=12.5 $ narrow lower arm
Xleg tap gnd VSS hier_leg
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends hier_core
