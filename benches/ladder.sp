* iridium-quiet trim ladder bench
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

* code 8 while the reference settles, then codes 0 to 15 for 500 us each, then code 8 again
* 500 us is more than seven filter time constants at every corner.
vt3 t3 0 pwl(0 0 10u {vdd} 600u {vdd} 600.1u 0 4.6m 0 4.6001m {vdd})
vt2 t2 0 pulse(0 {vdd} 2.6m 100n 100n 1.9999m 4m 2)
vt1 t1 0 pulse(0 {vdd} 1.6m 100n 100n 0.9999m 2m 4)
vt0 t0 0 pulse(0 {vdd} 1.1m 100n 100n 0.4999m 1m 8)

* chgtol at 1e-16 C, because the kit's resistor ends carry only femtofarads: with the default
* 1e-14 C a code change let one step land the filter string's nodes at -1300 V, in the kit's
* negative-resistance state (design notes, filter string runaway at a code change)
.options num_threads=1 method=gear chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames

* one run through every code
save v(vref) i(vsup)
tran 1u 9.6m 0 0.5u uic
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd

* sample each code at the end of its window
linearize vref
let vtap = vector(16)
let index = 0
while index < 16
  let sample = 600 + 500 * (index + 1) - 1
  let vtap[index] = vref[sample]
  let index = index + 1
end
set sweep = $curplot
setplot new
let code = vector(16)
let vtap = {$sweep}.vtap
setscale code
wrdata ladder.data vtap
.endc
.end
