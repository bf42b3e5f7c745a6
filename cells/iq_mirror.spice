* iq_mirror
.subckt iq_mirror VDD VG D1 D2 D3

* M1 to M3, 5 uA each
* L = 5 um gives an Early voltage above 80 V, and 100 um2 keeps the ratio error near 0.3%
xm1 D1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xm2 D2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xm3 D3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* end dummies, off
xmd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xmd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

.ends iq_mirror
