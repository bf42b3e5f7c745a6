* leaf_divider
.subckt leaf_divider IN OUT VSS
XRA IN tap VSS sky130_fd_pr__res_xhigh_po
* wide upper arm
+ w = 1.41 l = 100
XRB tap OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=12.5 $ narrow lower arm
Xarm tap VSS VSS leaf_arm
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf_divider

* leaf_arm
.subckt leaf_arm TOP BOT SUB
XR1 TOP BOT SUB sky130_fd_pr__res_xhigh_po w=2 l=40 m=1
Cinner TOP SUB 1p
.ends leaf_arm
