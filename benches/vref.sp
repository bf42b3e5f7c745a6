* iridium-quiet vref bench
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

.options num_threads=1 method=gear
.control
set wr_singlescale
set wr_vecnames

* settle from the supply ramp
save v(vref) i(vsup)
tran 1u 1000u 0 0.5u uic
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd
.endc
.end
