* iridium-quiet bypass leakage bench
* iq_filter alone, with both ends held at the reference level and the switch open
vin in 0 dc 0.6
vout out 0 dc 0.6
vbypass bypass 0 dc 0
xdut in out 0 bypass iq_filter

.options num_threads=1 reltol=1e-6 abstol=1e-16
.control
set wr_singlescale
set wr_vecnames

* current into OUT with nothing across Rf, then with 1 mV across it
save v(in) i(vout) @m.xdut.xmsw.msky130_fd_pr__nfet_01v8[gds]
dc vin 0.6 0.601 0.001
let across = v(in)
let current = i(vout)
let conductance = @m.xdut.xmsw.msky130_fd_pr__nfet_01v8[gds]
let leak = current[0]
let rf = (across[1] - across[0]) / (current[1] - current[0])
let gds = conductance[0]
let point = vector(1)
setscale point
wrdata leak.data leak rf gds
.endc
.end
