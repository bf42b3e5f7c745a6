* iq_startup
.subckt iq_startup VDD VSS VG SENSE INJ HOLD

* sense leg, two mirror units for a quarter of the branch current
xmsa SB VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xmsb SB VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* sense string in the core's resistor, tapped like the start-up tap of R2, eight fifteenths up
* At that height the comparator inputs sit near 0.45 V at -40 C and 0.34 V at 105 C, which leaves
* room for its tail at 1.62 V and for its NMOS loads when hot.
* The tap voltage is I x R while SENSE saturates at the tap share of VEB1, so the crossing
* sits at a fixed share of the final current whatever the resistor and MOS corners do.
xrs01 SB RS1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs02 RS1 RS2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs03 RS2 RS3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs04 RS3 RS4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs05 RS4 RS5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs06 RS5 RS6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs07 RS6 ST VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs08 ST RS8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs09 RS8 RS9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs10 RS9 RS10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs11 RS10 RS11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs12 RS11 RS12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs13 RS12 RS13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs14 RS13 RS14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4
xrs15 RS14 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.4

* comparator tail, always on
* three long PMOS in series with their gates at VSS give about 0.1 uA with no bias of their own
xmct1 CT1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmct2 CT2 VSS CT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmct3 CT VSS CT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* comparator pair, SENSE against the sense tap
* the tap side is twice as wide, so the start-up holds when both inputs sit at 0 V
* small devices, because the comparator only needs to decide within a few mV of 60 mV of swing
xmca CA SENSE CT CT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmcb CMP ST CT CT sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmna CA CA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmnb CMP CA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* release latch, two tail-sized chains into CA once HOLD falls
* With twice the tail current on the CA side the comparator can no longer pull CMP up, so the
* start-up releases once and stays released until the supply falls. Without it the loop rings
* after release, SENSE dips under the tap and HOLD chatters for tens of microseconds.
xmla1 LA1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmla2 LA2 VSS LA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmla3 LATCH VSS LA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmlb1 LB1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmlb2 LB2 VSS LB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmlb3 LATCH VSS LB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmls CA HOLD LATCH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* gain stage
* CMP only reaches one lvt VSG above the inputs, so it drives a wide NMOS against a weak load.
* The load is a twelfth of a mirror unit, about 0.1 uA at the final current and nothing while the
* core is dead. A load biased from the supply alone woke at about 1.3 V of a rising supply, before
* the comparator could lift CMP to the NMOS threshold, and HOLD dropped during the ramp.
xmgn HOLDW CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmgp HOLDW VG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* power-up hold, 0.3 pF on HOLDW
xmhc VSS HOLDW VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* minimum-length logic, static once the start-up has released
* inverter to HOLD, high while holding, for the bias pull and the amplifier's keeper
xmin HOLD HOLDW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmip HOLD HOLDW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* second inverter, low while holding, for the injection
xmin2 HOLDN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmip2 HOLDN HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* standing pull on VG, two long NMOS in series, about 2 uA with VG at VDD
* The amplifier takes its bias from VG, so at zero current it is off until VG comes down.
* The pull stays on after release and the second stage carries it, below 1 uA at the operating
* point. Switched off by HOLD it stepped VG up at release and the current fell to a fifth.
xmpd1 VG VDD PD1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xmpd2 PD1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* injection into V1, about 0.1 uA from a tail-sized chain while HOLD is high
* V1 above V2 makes the amplifier itself pull VG down, so the loop stays in control and only moves
* its balance point above the final current until the comparator lets go. A 1 uA injection moved
* it so far that the supply current reached 65 uA at slow_cold before release.
xmji1 JI1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmji2 JI2 VSS JI1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmji3 JS VSS JI2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmj INJ HOLDN JS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

.ends iq_startup
