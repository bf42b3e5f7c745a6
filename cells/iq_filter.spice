* iq_filter
.subckt iq_filter IN OUT VSS BYPASS

* bypass switch across Rf, closed while BYPASS is high
* 1/0.15 gives about 5 kOhm at ss, -40 C and 1.62 V, far under the tap's 160 kOhm share of R3 there,
* and its drain diode on OUT leaks 3.5 pA at ff and 105 C. A 0.42/0.15 device gave 29 kOhm.
xmsw IN BYPASS OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Rf, eight 124 kOhm units, 0.99 MOhm
* 1.4 um wide for matching with the core. Its 4kTR noise of about 120 nV/rtHz at 1 kHz is the
* largest part of the floor that the core current does not set, so Rf is short and Cf large.
* With seven 96 um units a body's equation overflowed during gmin stepping of the operating point at
* slow_cold, and ten 67.2 um units found a false state with VREF at -1.49 V at fast_hot, so the
* string has eight 84 um units. A smaller Cf stepped this string into the same kind of false state
* during one start-up crossing (design notes, Filter string after the noise work).
xrf01 IN RF1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf02 RF1 RF2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf03 RF2 RF3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf04 RF3 RF4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf05 RF4 RF5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf06 RF5 RF6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf07 RF6 RF7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84
xrf08 RF7 OUT VSS sky130_fd_pr__res_xhigh_po w=1.41 l=84

* Cf, 33 units of 30 x 30 um, 61.2 pF
* tau about 61 us at tt and 92 us at slow_cold and -40 C, under the 100 us of the filter row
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
xcf23 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf24 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf25 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf26 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf27 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf28 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf29 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf30 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf31 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf32 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf33 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends iq_filter
