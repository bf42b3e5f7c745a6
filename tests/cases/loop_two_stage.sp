* two-stage loop with a loaded cut
* Ideal transconductors, so the return ratio has a closed form: the first stage into R1 || C1, the second
* into R2 || C2 with a Miller capacitor, and the cut from the output (vga) to a 6 pF, 1 GOhm load (vg).
* The first stage senses vg, so the loop closes through the cut. Test input of tests/test_measure.py.

* first stage, non-inverting
g1 0 n1 vg 0 8u
r1 n1 0 50meg
c1 n1 0 50f

* second stage, inverting, with its Miller capacitor
g2 vga 0 n1 0 50u
r2 vga 0 2meg
c2 vga 0 0.2p
cc n1 vga 2p

* load on the far side of the cut
cl vg 0 6p
rl vg 0 1g

.include ../../benches/loop_probe.spice

* the same loop with an unloaded break: the source drives vgu and its load, and vgau carries its own stage alone
g1u 0 n1u vgu 0 8u
r1u n1u 0 50meg
c1u n1u 0 50f
g2u vgau 0 n1u 0 50u
r2u vgau 0 2meg
c2u vgau 0 0.2p
ccu n1u vgau 2p
clu vgu 0 6p
rlu vgu 0 1g
vinju vgu 0 dc 0 ac 1
