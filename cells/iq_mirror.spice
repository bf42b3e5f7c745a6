* iq_mirror
.subckt iq_mirror VDD VG D1 D2 D3

* M1 to M3, four 5/10 units each, 5 uA a branch
* L = 10 um gives an Early voltage above 80 V, and 200 um2 a branch keeps the ratio error near 0.3%
* The start-up sense leg is one more unit of the same size.
xm1a D1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm1b D1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm1c D1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm1d D1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm2a D2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm2b D2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm2c D2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm2d D2 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm3a D3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm3b D3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm3c D3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xm3d D3 VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* end dummies, off
xmd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xmd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

.ends iq_mirror
