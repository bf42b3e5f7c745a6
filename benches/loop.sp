* iridium-quiet loop stability bench
.include fixture.spice
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

* the reference with its amplifier output (vga) apart from the mirror gate line (vg)
xdut vdd 0 vref trim3 trim2 trim1 trim0 vga vg iq_loop

* loop probe at the cut
.include loop_probe.spice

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

* return ratio at the cut, from a series voltage and a shunt current injection
* The probe leaves the loop closed, so OUT keeps the load of VG and the bias legs keep theirs.
* The measurement combines the two runs by Middlebrook's formula.
save v(vg) v(vga) i(vprobe) i(vsense)
alter vprobe acmag=1
ac dec 20 10 100meg
let vx_re = real(v(vg))
let vx_im = imag(v(vg))
let vy_re = real(v(vga))
let vy_im = imag(v(vga))
wrdata inject_v.data vx_re vx_im vy_re vy_im

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg
let id_re = real(i(vprobe))
let id_im = imag(i(vprobe))
let il_re = real(i(vsense))
let il_im = imag(i(vsense))
wrdata inject_i.data id_re id_im il_re il_im
.endc
.end
