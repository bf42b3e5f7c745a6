* iq_settle
.subckt iq_settle VDD VSS HOLD BYPASS READY

* timer bias, (VDD - VSG) / R while RUN is high, 0.13 uA at slow_cold and -40 C to 0.50 uA at fast_hot and 105 C
* The resistor is res_xhigh_po like Rf and R3, so the timer follows their process corner and TC.
* One 400 um unit and not four of 100 um: on one mismatch sample at slow_cold the inner nodes of
* the four-unit string jumped to hundreds of volts in one step, into the kit's negative-resistance state.
xmpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xrb PB NB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=400
* off once the timer has ended, so the block draws only leakage after start-up
xmne NB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* PB and NB held at VDD once the leg is off, which also keeps the charger off
* Left floating, the string's ends carried only leakage and femtofarads, and a supply ramp after
* start-up cut the line bench's time step from 0.5 us to 16 ns.
xmpp PB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* charge current, a stack of three 0.42/15 for 7.6 to 7.8 nA at the two extreme corners
* stacked because the kit's pfet bins end at 20 um of length
xmpc1 PC1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmpc2 PC2 PB PC1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmpc3 TIMER PB PC2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* timer capacitor, about 2 pF of MIM so that it follows Cf's cap corner
* Sized for 193 us at slow_cold and -40 C, 2.26 times the 85 us that VREF took there from the
* release to come within 0.1% of the tap's final value through the closed switch. The amplifier's
* sink-bias preset later shortened that time, and the ratio is now about 2.5.
xct TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* reset while HOLD is high, strong enough to pull TIMER down against the snap device below
xmnr TIMER HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* sense inverter, long so its crossover current stays under 1 uA while TIMER passes slowly
xmsn RUN TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xmsp RUN TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* snap to VDD once RUN falls, and hold TIMER there against leakage until the supply is lost
* A 0.42/1 device charged the timer capacitor with 9 uA and raised the supply peak at fast_hot
* and 105 C from 49.6 to 57.4 uA, so this one gives about 1 uA.
xmpf TIMER RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* second stage, long because RUN falls over about 10 us
xmdn DONE RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmdp DONE RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* DONE held low while HOLD is high, so BYPASS is high and READY low through the supply ramp
* Without it READY rose to 72% of a 0.7 V supply during the ramp at 105 C, before RUN had risen.
xmdh DONE HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* switch driver, high while the timer runs
xmbn BYPASS DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmbp BYPASS DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* READY, with its threshold skewed low (0.60 to 0.63 V) so that it rises only once BYPASS has fallen
* to about VREF, where the switch has no gate drive left
xmrn READY BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmrp READY BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

.ends iq_settle
