* iridium-quiet start-up bench
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

* chgtol at 1e-16 C, as in the ladder bench: on one mismatch sample at slow_cold the default let one
* step of the supply ramp land the trim string's nodes near -1 V, in the kit's negative-resistance state
.options num_threads=1 method=gear chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames

* ramp, with the injection current into V1 and the start-up's HOLD
* Start from every node at zero (uic), as at power-up. The operating point at zero supply can
* land in a false state of the kit's res_xhigh_po, with V2 near -2250 V at ss with low resistors and 10 C.
save v(vref) i(vsup) v(vdd) v(xdut.xloop.hold) @m.xdut.xloop.xstartup.xmj.msky130_fd_pr__pfet_01v8[id]
save v(xdut.xloop.tap) v(xdut.xloop.bypass) v(xdut.xloop.ready)
tran 1u 1000u 0 0.5u uic
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd
let isu = @m.xdut.xloop.xstartup.xmj.msky130_fd_pr__pfet_01v8[id]
let hold = v(xdut.xloop.hold)
let supply = v(vdd)
wrdata startup.data isu hold supply

* the tap, the bypass switch and READY
let tap = v(xdut.xloop.tap)
let bypass = v(xdut.xloop.bypass)
let ready = v(xdut.xloop.ready)
wrdata bypass.data vref tap bypass ready supply
.endc
.end
