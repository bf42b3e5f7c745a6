* iridium-quiet output noise bench
* Run by benches/noise.py, which adds the corner's models, the simulated cells and
* the body noise of every res_xhigh_po found in them.
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1

* no KLU here, because it breaks .noise
* start Newton with every logic node at its rail: the start-up released, the bypass open and the trim at mid code
.nodeset v(xdut.xloop.hold)=0 v(xdut.xloop.xstartup.holdn)={vdd} v(xdut.xloop.xstartup.holdw)={vdd} v(xdut.xloop.xstartup.cmp)=0
+ v(xdut.xloop.xtrim.b3_buf)={vdd} v(xdut.xloop.xtrim.b2_buf)=0 v(xdut.xloop.xtrim.b1_buf)=0 v(xdut.xloop.xtrim.b0_buf)=0
+ v(xdut.xloop.xtrim.b3_n)=0 v(xdut.xloop.xtrim.b2_n)={vdd} v(xdut.xloop.xtrim.b1_n)={vdd} v(xdut.xloop.xtrim.b0_n)={vdd}
+ v(xdut.xloop.xsettle.timer)={vdd} v(xdut.xloop.xsettle.run)=0 v(xdut.xloop.xsettle.done)={vdd} v(xdut.xloop.bypass)=0 v(xdut.xloop.ready)={vdd}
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

* operating point for the noise run
save v(vref) i(vsup) v(vdd) v(xdut.xloop.bypass) v(xdut.xloop.ready)
op
let vref = v(vref)
let idd = -i(vsup)
let bypass = v(xdut.xloop.bypass)
let ready = v(xdut.xloop.ready)
let supply = v(vdd)
let point = vector(1)
setscale point
wrdata op.data vref idd bypass ready supply

* output noise with the body noise of every res_xhigh_po
* The trailing 1 keeps each source's spectrum, so the added body noise can be summed.
save all
noise v(vref) vsup dec 20 100 2meg 1
setplot noise1
let onoise = onoise_spectrum
wrdata noise.data onoise
wrdata spectra.data all
.endc
.end
