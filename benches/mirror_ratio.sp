* iq_mirror branch ratio bench
vsup vdd 0 dc {vdd}
xdut vdd vg d1 d2 d3 iq_mirror

* reference branch
iref d1 0 dc 5u
vset dset 0 dc 0.70
egate vg 0 d1 dset 1e4

* output branches at their resting voltages
vd2 d2 0 dc 0.70
vd3 d3 0 dc 0.65

.nodeset v(vg)={vdd-1}
.options num_threads=1
.control
save v(vg) v(d1) i(vd2) i(vd3)
op

* stop if the gate servo did not settle
if abs(v(d1) - 0.70) > 1m
  echo "mirror_ratio: D1 at $&v(d1) V, the servo did not settle"
  quit 1
end

let ratio2_err_pct = 100 * abs(i(vd2) / 5u - 1)
let ratio3_err_pct = 100 * abs(i(vd3) / 5u - 1)
let ratio_err_pct = ratio2_err_pct
if ratio3_err_pct > ratio2_err_pct
  let ratio_err_pct = ratio3_err_pct
end
let vg_v = v(vg)
print ratio2_err_pct ratio3_err_pct ratio_err_pct vg_v
.endc
.end
