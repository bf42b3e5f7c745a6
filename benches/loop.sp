* iridium-quiet loop stability bench
.include fixture.spice
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

* the reference with its amplifier output (vga) apart from the mirror gate line (vg)
xdut vdd 0 vref trim3 trim2 trim1 trim0 vga vg iq_loop

* loop break, closed until the AC run
* The inductor is a short and the capacitor a few fF while the circuit settles.
lbreak vga vg 1p
cbreak vg vinj 1f
vinj vinj 0 dc 0 ac 1

* start Newton from the released start-up and the open bypass, the state that the guard run ends in
.nodeset v(xdut.hold)=0 v(xdut.xstartup.holdn)={vdd} v(xdut.xstartup.holdw)={vdd} v(xdut.xstartup.cmp)=0
+ v(xdut.xsettle.timer)={vdd} v(xdut.xsettle.run)=0 v(xdut.xsettle.done)={vdd} v(xdut.bypass)=0 v(xdut.ready)={vdd}
.options num_threads=1 reltol=1e-5 vntol=1e-8 method=gear
.control
set wr_singlescale
set wr_vecnames

* settle from the supply ramp
save v(vref) i(vsup)
tran 1u 500u 0 0.5u uic
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd

* operating point, loop still closed
save v(vref) i(vsup) v(vdd) v(xdut.bypass) v(xdut.ready)
op
let vref = v(vref)
let idd = -i(vsup)
let bypass = v(xdut.bypass)
let ready = v(xdut.ready)
let supply = v(vdd)
let point = vector(1)
setscale point
wrdata op.data vref idd bypass ready supply

* open the loop at VG for AC and take the return ratio
alter lbreak = 1g
alter cbreak = 1
save v(vg) v(vga)
ac dec 20 10 100meg
let ratio = -v(vga) / v(vg)
let t_re = real(ratio)
let t_im = imag(ratio)
wrdata loop.data t_re t_im
.endc
.end
