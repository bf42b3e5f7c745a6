* iridium-quiet temperature coefficient bench
.include fixture.spice
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

.options num_threads=1 reltol=1e-5 vntol=1e-8
.control
set wr_singlescale
set wr_vecnames

* settle from the supply ramp
save v(vref) i(vsup)
tran 1u 500u
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd

* operating point for the sweep
op
let vref = v(vref)
let idd = -i(vsup)
let point = vector(1)
setscale point
wrdata op.data vref idd

* sweep
dc temp -40 105 2.5
let vref = v(vref)
wrdata tc.data vref
.endc
.end
