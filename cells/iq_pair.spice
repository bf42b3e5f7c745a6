* iq_pair
.subckt iq_pair S G1 G2 D1 D2

* input pair, 400 um2 each
* weak inversion at 2 uA, and the area holds the offset near 0.5 mV
xma D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=64 l=6.25 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xmb D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=64 l=6.25 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1

* end dummies, off, one 16/6.25 finger at each end of the row
xmd1 S S S S sky130_fd_pr__pfet_01v8_lvt w=16 l=6.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmd2 S S S S sky130_fd_pr__pfet_01v8_lvt w=16 l=6.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

.ends iq_pair
