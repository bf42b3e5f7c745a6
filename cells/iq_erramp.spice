* iq_erramp
.subckt iq_erramp VDD VSS INP INN OUT BIAS HOLD

* tail, 4.5 uA from a leg of the main mirror, the W/L of 7.6 of its 5/20 units
* BIAS is VG, so the main loop biases the amplifier and the start-up serves both.
* The pair runs at 2.25 uA a side to lower its channel noise, the largest share left.
xmt TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=38.4 l=20 ad=11.136 as=11.136 pd=77.38 ps=77.38 nf=1

* input pair
xpair TAIL INP INN DP DN iq_pair

* diode loads, 2.25 uA each, degenerated
* Each load sits on 60 kOhm (about 0.135 V drop at tt), so its own noise and offset current are
* divided by 1 + gm R and its effective gm/I falls well under the pair's.
* The resistors' 4kT/R is then the larger part of each leg's load noise.
* 56/5 lvt for a low VGS, so the pair keeps 0.21 V of drain-source voltage at fast_hot
* under the larger drop.
xmn1 DP DP SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=5 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xrn1 SN1 VSS VSS sky130_fd_pr__res_high_po w=1 l=185
xmn2 DN DN SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=5 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xrn2 SN2 VSS VSS sky130_fd_pr__res_high_po w=1 l=185

* INP side folded up to VDD
xmn3 FP DP SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=5 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xrn3 SN3 VSS VSS sky130_fd_pr__res_high_po w=1 l=185

* fold mirror, lvt 7/8 on 93 kOhm, the same drop as before at 2.25 uA
* lvt, so xmn3 keeps 0.42 V of drain-source voltage at 1.62 V and -40 C under both drops.
* The resistor divides the lvt device's offset and flicker by 2.3 to 2.6.
xmp3 FP FP SP3 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xrp3 VDD SP3 VSS sky130_fd_pr__res_high_po w=1 l=286

* first-stage output, pull-up referenced to VDD
xmp4 X FP SP4 VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xrp4 VDD SP4 VSS sky130_fd_pr__res_high_po w=1 l=286
xmn4 X DN SN4 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=5 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xrn4 SN4 VSS VSS sky130_fd_pr__res_high_po w=1 l=185

* start-up keeper, about 0.1 uA into DP while HOLD is high
* With VG at VDD the first stage has no current and X no defined level, which would leave a dead
* DC solution with the second stage holding VG high. The keeper current lifts FP's mirror, so an
* unbiased first stage drives X high, while a biased one keeps the loop and only sees an offset.
* A keeper that pulled FP to ground took the second stage off, and on release the Miller
* capacitor carried the fall of X into VG and the supply current rose to 80 uA or more.
xmkhn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmkhp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmk1 K1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmk2 K2 VSS K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmk3 K3 VSS K2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmks DP HOLDB K3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* bias leg for the second-stage sink, about 0.6 uA
* A quarter of the width of each sink unit, so two units give the sink about 5 uA.
* The current saved here and in the sink pays for the first stage.
xmb NB BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* sink bias filter, 20 to 60 kHz over the corners
* The sink current comes from VG, which is OUT, so without the filter a fast path from OUT
* through the sink bias returns to OUT with a gain near one above the crossover.
* The resistor is four long NMOS in triode (0.5 um wide, since the kit gives NaN for a 0.42 um wide,
* 20 um long nfet at zero drain voltage at ss and -40 C). A poly resistor ending on a gate has no DC current,
* and the kit's res_xhigh_po then admits false solutions of hundreds of volts under gmin stepping.
xmrf1 NB VDD NF1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xmrf2 NF1 VDD NF2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xmrf3 NF2 VDD NF3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xmrf4 NF3 VDD NBF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xcf1 NBF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 NBF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* sink bias preset while HOLD is high
* Three tail-sized chains charge NBF to a replica of the bias diode, so the sink has most of its
* strength before the core nears its operating point. Without it NBF was still charging at release,
* the second stage was cut off, and the fall of X reached VG through the Miller capacitor.
xmq1 Q1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq2 Q2 VSS Q1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq3 Q3 VSS Q2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq4 Q4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq5 Q5 VSS Q4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq6 Q3 VSS Q5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq7 Q7 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq8 Q8 VSS Q7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmq9 Q3 VSS Q8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmqs NQ HOLDB Q3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* replica of the bias diode at the size of xmnb
* The chains' current rises with the supply. Their current, about 0.3 uA, sets by hand estimate about
* half of the final sink bias during the approach. Replicas of twice and four times the width left the
* sink too weak once the first stage was stronger, and after the release the supply peaked at 67.3 and
* 66.5 uA at ss with low resistors, 105 C and 1.62 V. A narrower replica raises the peak at fast_hot.
xmnq NQ NQ VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* small switch onto NBF, off after release so that the filter alone sets NBF
xmqf NQ HOLD NBF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* PMOS common-source second stage, about 5 uA and the start-up's standing pull
* wide, so X rests at least 0.3 V above VSS at slow_cold, and so it always outruns the sink:
* the sink bias comes from VG, so at high current the sink grows with it and could latch VG low
* At 144 um X also sits higher against FP, which lowers the drift of the systematic offset at fast_hot.
xmcs OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 nf=1
* sink, two units of four times the bias diode, wide for a low saturation voltage
* because VG falls to about 0.3 V at 1.62 V and -40 C
xmn6a OUT NBF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmn6b OUT NBF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Miller capacitor with nulling resistor
* Rz above 1/gm of the second stage moves its zero into the left half plane
* Rz is res_high_po, whose model is linear, because its far end has no DC path.
* Cc is sized with the first stage's gm and current, which set the crossover and how fast X, and
* through Cc also VG, can fall at the start-up release. Rz puts the zero near the crossover: with
* the mirror's larger gate load on OUT, two 102 um units left 39 degrees of phase margin at slow_cold.
xrz1 X RZ1 VSS sky130_fd_pr__res_high_po w=1.41 l=68
xrz2 RZ1 CC VSS sky130_fd_pr__res_high_po w=1.41 l=68
xcc1 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc4 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc5 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc6 CC OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends iq_erramp
