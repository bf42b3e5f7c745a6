* iridium-quiet temperature coefficient bench
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

* Each temperature gets its own supply-ramp transient. A DC sweep of temperature jumps between
* solutions here, because the kit's res_xhigh_po admits false states once gmin stepping starts.
* Vref is read at the trim tap, which carries no DC current into the filter and settles without its
* tau. The 27 C run is long enough for VREF too, and prints how far the two differ.
.options num_threads=1 reltol=1e-5 vntol=1e-8 method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xloop.tap) i(vsup)

* settle at 27 C, VREF against the tap
* Start from every node at zero (uic), as at power-up. The operating point at zero supply can
* land in a false state of the kit's res_xhigh_po, with V2 near -2250 V at ss with low resistors and 10 C.
option temp=27
tran 1u 1200u 0 0.5u uic
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd
meas tran vref_end avg v(vref) from=1150u to=1200u
meas tran tap_end avg v(xdut.xloop.tap) from=1150u to=1200u
meas tran tap_before avg v(xdut.xloop.tap) from=1100u to=1150u
meas tran idd_end avg i(vsup) from=1100u to=1200u
let idd_point = -idd_end
let drift_point = tap_end - tap_before
echo "vref tap" > tap.data
echo "$&vref_end $&tap_end" >> tap.data
echo "temp tap idd drift" > tc.data
echo "27 $&tap_end $&idd_point $&drift_point" >> tc.data

* tap, supply current and last-window drift at the other temperatures
* 900 us covers the slowest tap settling, about 830 us to 2 uV at slow_cold and -40 C.
foreach celsius -40 -10 10 55 85 105
  option temp=$celsius
  tran 1u 900u 0 0.5u uic
  meas tran tap_end avg v(xdut.xloop.tap) from=870u to=900u
  meas tran tap_before avg v(xdut.xloop.tap) from=840u to=870u
  meas tran idd_end avg i(vsup) from=800u to=900u
  let temp_point = $celsius
  let idd_point = -idd_end
  let drift_point = tap_end - tap_before
  echo "$&temp_point $&tap_end $&idd_point $&drift_point" >> tc.data
end

* VREF against the tap at 105 C, the last run of the loop
* The bypass opens within a few hundred microseconds, so VREF has settled there and carries any
* leakage of the open switch through Rf, which the tap does not see.
meas tran vref_hot avg v(vref) from=870u to=900u
meas tran tap_hot avg v(xdut.xloop.tap) from=870u to=900u
let temp = temp_point
let vref = vref_hot
let tap = tap_hot
let point = vector(1)
setscale point
wrdata hot.data temp vref tap
.endc
.end
