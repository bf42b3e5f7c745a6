* iq_pair
.subckt iq_pair S G1 G2 D1 D2

* input pair, eight 16/4 fingers each
* Wide and short for a higher gm/I at 2.25 uA, moderate inversion. The 512 um2 area holds the offset.
xma D1 G1 S S sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 nf=1
xmb D2 G2 S S sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 nf=1

* end dummies, off, one 16/4 finger at each end of the row
xmd1 S S S S sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmd2 S S S S sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

.ends iq_pair
