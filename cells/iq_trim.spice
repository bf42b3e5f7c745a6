* iq_trim

.subckt iq_trim VDD VSS TOP OUT B3 B2 B1 B0

* code inverters, minimum size, since they only hold the switch gates
xb0_invert_n b0_n B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb0_invert_p b0_n B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xb0_buffer_n b0_buf b0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb0_buffer_p b0_buf b0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

xb1_invert_n b1_n B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb1_invert_p b1_n B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xb1_buffer_n b1_buf b1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb1_buffer_p b1_buf b1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

xb2_invert_n b2_n B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb2_invert_p b2_n B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xb2_buffer_n b2_buf b2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb2_buffer_p b2_buf b2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

xb3_invert_n b3_n B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb3_invert_p b3_n B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xb3_buffer_n b3_buf b3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xb3_buffer_p b3_buf b3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* trim steps, tap 15 down to tap 0
* Each step is four 5.14 kOhm units in parallel, 1285 Ohm or 1.09% of the mid-code value.
* A single short unit would do in silicon, but the kit's voltage coefficient turns a short unit
* into a negative resistance once a Newton step puts tens of volts across it.
xstep15a TOP tap14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep15b TOP tap14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep15c TOP tap14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep15d TOP tap14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep14a tap14 tap13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep14b tap14 tap13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep14c tap14 tap13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep14d tap14 tap13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep13a tap13 tap12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep13b tap13 tap12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep13c tap13 tap12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep13d tap13 tap12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep12a tap12 tap11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep12b tap12 tap11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep12c tap12 tap11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep12d tap12 tap11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep11a tap11 tap10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep11b tap11 tap10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep11c tap11 tap10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep11d tap11 tap10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep10a tap10 tap9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep10b tap10 tap9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep10c tap10 tap9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep10d tap10 tap9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep9a tap9 tap8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep9b tap9 tap8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep9c tap9 tap8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep9d tap9 tap8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep8a tap8 tap7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep8b tap8 tap7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep8c tap8 tap7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep8d tap8 tap7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep7a tap7 tap6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep7b tap7 tap6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep7c tap7 tap6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep7d tap7 tap6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep6a tap6 tap5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep6b tap6 tap5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep6c tap6 tap5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep6d tap6 tap5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep5a tap5 tap4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep5b tap5 tap4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep5c tap5 tap4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep5d tap5 tap4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep4a tap4 tap3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep4b tap4 tap3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep4c tap4 tap3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep4d tap4 tap3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep3a tap3 tap2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep3b tap3 tap2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep3c tap3 tap2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep3d tap3 tap2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep2a tap2 tap1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep2b tap2 tap1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep2c tap2 tap1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep2d tap2 tap1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep1a tap1 tap0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep1b tap1 tap0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep1c tap1 tap0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4
xstep1d tap1 tap0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.4

* bottom section, tap 0 to VSS
* eight units of 13.41 kOhm make 107.3 kOhm, so tap 8 sits at 117.6 kOhm
xbottom1 tap0 bottom1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom2 bottom1 bottom2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom3 bottom2 bottom3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom4 bottom3 bottom4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom5 bottom4 bottom5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom6 bottom5 bottom6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom7 bottom6 bottom7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95
xbottom8 bottom7 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=37.95

* B0 level, taps to pairs
* Every pass switch is a 4/1 lvt device. The source sits at up to 0.70 V with the body on VSS, and a
* regular nfet keeps only about 0.1 V of overdrive there at ss, 1.62 V and -40 C.
xtap0 tap0 b0_n pair0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap1 tap1 b0_buf pair0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap2 tap2 b0_n pair1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap3 tap3 b0_buf pair1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap4 tap4 b0_n pair2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap5 tap5 b0_buf pair2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap6 tap6 b0_n pair3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap7 tap7 b0_buf pair3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap8 tap8 b0_n pair4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap9 tap9 b0_buf pair4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap10 tap10 b0_n pair5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap11 tap11 b0_buf pair5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap12 tap12 b0_n pair6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap13 tap13 b0_buf pair6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap14 tap14 b0_n pair7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xtap15 TOP b0_buf pair7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* B1 level, pairs to quads
xpair0 pair0 b1_n quad0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair1 pair1 b1_buf quad0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair2 pair2 b1_n quad1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair3 pair3 b1_buf quad1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair4 pair4 b1_n quad2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair5 pair5 b1_buf quad2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair6 pair6 b1_n quad3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair7 pair7 b1_buf quad3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* B2 level, quads to halves
xquad0 quad0 b2_n half0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xquad1 quad1 b2_buf half0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xquad2 quad2 b2_n half1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xquad3 quad3 b2_buf half1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* B3 level, halves to OUT
xhalf0 half0 b3_n OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xhalf1 half1 b3_buf OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.ends iq_trim
