* iridium-quiet core balance bench

xdut v1 v2 s1 s2 su 0 iq_core

* equal branch currents from an ideal mirror
ibranch 0 n1 dc 4u
vsense n1 v1 0
fmirror 0 v2 vsense 1

.options num_threads=1
.control
save v(v1) v(v2) v(s1) v(s2)
dc ibranch 1u 12u 5n

* balance where the taps agree, as the amplifier holds them
* Both taps also agree below the PNPs' turn-on, where only the resistors conduct, so the last crossing is taken.
let sense = v(s1) - v(s2)
let branch = v(v1) - v(v2)
let ibal = -1
meas dc ibal when sense=0 cross=last
if ibal < 0
  echo "balance: no crossing of S1 and S2"
  quit 1
end
let dv12 = 1
meas dc dv12 find branch at=ibal
if dv12 = 1
  echo "balance: no V1 - V2 at the crossing"
  quit 1
end

let ibal_ua = ibal * 1e6
let dv12_mv = abs(dv12) * 1e3
meas dc v1_bal find v(v1) at=ibal
echo "ibal_ua = $&ibal_ua"
echo "v1_v = $&v1_bal"
echo "dv12_mv = $&dv12_mv"
.endc
.end
