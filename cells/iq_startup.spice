* iq_startup
.subckt iq_startup VDD VSS VG SENSE

* sense leg, one eighth of the mirror current
xms SB VG VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1

* sense string, tap at 0.6 of its height like the core taps
* made of the core's resistor, so the release point follows the core over process
xrs01 SB RS1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs02 RS1 RS2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs03 RS2 RS3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs04 RS3 ST VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs05 ST RS5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs06 RS5 RS6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs07 RS6 RS7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs08 RS7 RS8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs09 RS8 RS9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2
xrs10 RS9 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=106.2

* comparator tail, always on
* two long PMOS in series with their gates at VSS give a few hundred nA with no bias of their own
xmct1 CTM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmct2 CT VSS CTM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* comparator pair, SENSE against the sense tap
* the tap side is twice as wide, so the start-up holds when both inputs sit at 0 V
xmca CA SENSE CT CT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmcb HOLD ST CT CT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmna CA CA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmnb HOLD CA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* injection, pulls VG down while HOLD is high
xmpd VG HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

.ends iq_startup
