* iridium-quiet temperature coefficient bench
.include fixture.spice
xdut vdd 0 vref trim3 trim2 trim1 trim0 iq_vref
.include midcode.spice

vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

* Each temperature gets its own supply-ramp transient. A DC sweep of temperature jumps between
* solutions here, because the kit's res_xhigh_po admits false states once gmin stepping starts.
.options num_threads=1 reltol=1e-5 vntol=1e-8 method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vsup)

* guard run at 27 C
option temp=27
tran 1u 1000u 0 0.5u
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd

* settled Vref and supply current at each temperature
* 1 ms covers the slowest start-up (about 430 us at slow_cold) and seven filter time constants after it.
echo "temp vref idd" > tc.data
foreach celsius -40 -25 -10 0 10 20 27 40 55 70 85 105
  option temp=$celsius
  tran 1u 1000u 0 0.5u
  meas tran vref_end avg v(vref) from=950u to=1000u
  meas tran idd_end avg i(vsup) from=900u to=1000u
  let temp_point = $celsius
  let idd_point = -idd_end
  echo "$&temp_point $&vref_end $&idd_point" >> tc.data
end
.endc
.end
