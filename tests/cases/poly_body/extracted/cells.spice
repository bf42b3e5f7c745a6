* leaf_divider, extracted
.subckt leaf_divider IN OUT VSS
X0 IN net_12_7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=100
X1 net_12_7 OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=12.5
X2 net_12_7 VSS VSS sky130_fd_pr__res_xhigh_po w=2 l=40
X3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 IN VSS 2.1f
C1 net_12_7 VSS 0.8f
C2 OUT VSS 1.6f
.ends leaf_divider

* leaf_arm, extracted
.subckt leaf_arm TOP BOT SUB
X0 TOP BOT SUB sky130_fd_pr__res_xhigh_po_5p73 l=40
C0 TOP SUB 1.2f
.ends leaf_arm
