* iridium-quiet output filter bench
.include ../cells/iq_trim.spice
.include ../cells/iq_filter.spice

* the filter's real source: the trim string fed by the M3 current, at mid code
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vt3 t3 0 {vdd}
rtrim3 t3 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
idrive vdd top dc 5u ac 1u
xtrim vdd 0 top tap trim3 trim2 trim1 trim0 iq_trim
cwtap tap 0 20f

* the filter and the regulator input
xfilter tap vref 0 iq_filter
cwref vref 0 30f
cload vref 0 1p
iload vref 0 100p

.options num_threads=1 method=gear
.control
set wr_singlescale
set wr_vecnames
save v(tap) v(vref)
ac dec 50 10 10meg
let h_mag = mag(v(vref) / v(tap))
wrdata filter.data h_mag
.endc
.end
