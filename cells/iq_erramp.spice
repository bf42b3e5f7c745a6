* iq_erramp
.subckt iq_erramp VDD VSS INP INN OUT BIAS

* tail, 2 uA from a leg of the main mirror
* BIAS is VG, so the main loop biases the amplifier and the start-up serves both
xmt TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* input pair
xpair TAIL INP INN DP DN iq_pair

* diode loads, 1 uA each
* near weak inversion, so DP and DN stay low enough for the pair at 105 C
* 80 um2 keeps each one's share of the input offset near 0.25 mV
xmn1 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmn2 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* INP side folded up to VDD
xmn3 FP DP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmp3 FP FP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* first-stage output, pull-up referenced to VDD
xmp4 X FP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn4 X DN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* bias leg for the second-stage sink, 1 uA
xmb NB BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* sink bias filter, about 30 kHz
* The sink current comes from VG, which is OUT, so without the filter a fast path from OUT
* through the sink bias returns to OUT with a gain near one above the crossover.
xrf01 NB NF1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf02 NF1 NF2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf03 NF2 NF3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf04 NF3 NF4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf05 NF4 NF5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf06 NF5 NF6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf07 NF6 NF7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf08 NF7 NF8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf09 NF8 NF9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xrf10 NF9 NBF VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
xcf1 NBF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 NBF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* PMOS common-source second stage, 3 uA
* wide, so X rests at least 0.3 V above VSS at slow_cold
xmcs OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xmn6a OUT NBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmn6b OUT NBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmn6c OUT NBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* Miller capacitor with nulling resistor
* Rz above 1/gm of the second stage moves its zero into the left half plane
xrz1 X RZ1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.62
xrz2 RZ1 RZ2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.62
xrz3 RZ2 CC VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.62
xcc1 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends iq_erramp
