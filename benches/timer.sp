* iridium-quiet settle timer bench
* iq_settle alone: HOLD follows the supply ramp and falls at 20 us, as the start-up releases
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vsl 10
lsup vsl vdd 1n
vhold hold 0 dc 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
xdut vdd 0 hold bypass ready iq_settle

* the switch gate and the wiring on BYPASS, the wiring on READY
cbypass bypass 0 15f
cready ready 0 10f

.options num_threads=1 method=gear
.control
set wr_singlescale
set wr_vecnames

* ramp, release and the whole timer, then the static current
save i(vsup) v(vdd) v(hold) v(bypass) v(ready)
tran 1u 800u 0 0.5u uic
let idd = -i(vsup)
let supply = v(vdd)
let hold = v(hold)
let bypass = v(bypass)
let ready = v(ready)
wrdata timer.data idd hold bypass ready supply
.endc
.end
