* iq_filter
.subckt iq_filter IN OUT VSS BYPASS

* bypass switch across Rf, closed while BYPASS is high
* 1/0.15 gives about 5 kOhm at ss, -40 C and 1.62 V, far under the tap's 160 kOhm share of R3 there,
* and its drain diode on OUT leaks 3.5 pA at ff and 105 C. A 0.42/0.15 device gave 29 kOhm.
xmsw IN BYPASS OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Rf, ten 142 kOhm units, 1.42 MOhm
* 1.4 um wide for matching with the core, 4kTR noise of about 150 nV/rtHz below the pole
xrf01 IN RF1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf02 RF1 RF2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf03 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf04 RF3 RF4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf05 RF4 RF5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf06 RF5 RF6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf07 RF6 RF7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf08 RF7 RF8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf09 RF8 RF9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96
xrf10 RF9 OUT VSS sky130_fd_pr__res_xhigh_po w=1.41 l=96

* Cf, 22 units of 30 x 30 um, 40.8 pF
* tau about 58 us, and by hand estimate 68 us at -40 C with the kit's resistor TC
xcf01 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf02 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf03 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf04 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf05 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf06 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf07 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf08 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf09 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf13 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf14 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf15 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf16 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf17 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf18 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf19 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf20 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf21 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf22 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends iq_filter
