* iridium-quiet vref bench
.include fixture.spice
.include midcode.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

.options num_threads=1
.control
save v(vref) i(vsup)
tran 0.5u 600u
let vref = v(vref)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata settle.data vref idd
.endc
.end
