* iridium-quiet bench fixture
.include ../cells/iq_vref.spice

* supply source impedance
rsup vsrc vsl 10
lsup vsl vdd 1n

* trim drivers, 1 kOhm output with 5 fF of pin load
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

* regulator input, the gate of its 10/1 input device and 1 pF of wiring
* A gate and not a current sink, because a sink pulls VREF below ground before the supply is up.
xmreg 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
cload vref 0 1p
