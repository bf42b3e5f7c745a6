* iq_startup
.subckt iq_startup VDD VSS VG SENSE INJ HOLD

* sense leg, one mirror unit for a quarter of the branch current
xms SB VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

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

* gain stage
* CMP only reaches one lvt VSG above the inputs, so it drives a wide NMOS against a weak load
xmgn HOLDW CMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmgp1 HL1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmgp2 HOLDW VSS HL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* minimum-length logic, static once the start-up has released
* inverter to HOLD, high while holding, for the bias pull and the amplifier's keeper
xmin HOLD HOLDW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmip HOLD HOLDW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* second inverter, low while holding, for the injection
xmin2 HOLDN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmip2 HOLDN HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* bias pull on VG, two long NMOS in series for about 2 uA
* The amplifier takes its bias from VG, so at zero current it is off until VG comes down.
* The pull is weak enough that the amplifier's second stage overrides it once biased.
xmpd1 VG HOLD PD1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xmpd2 PD1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* injection into V1, about 1 uA from a 0.42/10 PMOS, which lifts S1 some 0.2 V above S2 at zero current
* V1 above V2 makes the amplifier itself pull VG down, so the loop stays in control and only moves
* its balance point above the final current until the comparator lets go
xmj INJ HOLDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

.ends iq_startup
