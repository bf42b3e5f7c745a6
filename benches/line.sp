* iridium-quiet line regulation bench
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref
.include midcode.spice

* ramp to 1.62 V, settle for 1 ms, then a slow ramp to 1.98 V
* The ramp takes 2 ms, so the filter lags Vref by well under a microvolt.
vsup vsrc 0 dc 1.62 pwl(0 0 10u 1.62 1000u 1.62 3000u 1.98 3050u 1.98)

.options num_threads=1 reltol=1e-5 vntol=1e-8 method=gear
.control
set wr_singlescale
set wr_vecnames

* one transient through the supply range
save v(vref) i(vsup) v(vsrc) v(vdd) v(xdut.xloop.xamp.tail)
tran 1u 3050u 0 0.5u uic
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd

* keep the slow ramp on a 1 us grid
linearize v(vref) v(vsrc) v(vdd) v(xdut.xloop.xamp.tail)
let supply_ramp = v(vsrc)[990,3010]
let vref_ramp = v(vref)[990,3010]
let tail_ramp = v(vdd)[990,3010] - v(xdut.xloop.xamp.tail)[990,3010]
set ramp = $curplot
setplot new
let supply = {$ramp}.supply_ramp
let vref = {$ramp}.vref_ramp
let tail_vsd = {$ramp}.tail_ramp
setscale supply
wrdata line.data vref tail_vsd
.endc
.end
