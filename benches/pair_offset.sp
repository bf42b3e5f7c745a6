* iq_pair input offset bench
vsup vdd 0 dc {vdd}
xdut s g1 g2 d1 d2 iq_pair

* tail and loads
itail vdd s dc 2u
vd1 d1 0 dc 0.45
vd2 d2 0 dc 0.45

* G2 at the resting input level, G1 servoed until the drain currents balance
vcm g2 0 dc 0.70
h1 g1 mid vd1 1e8
h2 mid g2 vd2 -1e8

.options num_threads=1
.control
save v(g1) v(g2) v(s) i(vd1) i(vd2)
op

* stop if the servo did not balance the branches
if abs(i(vd1) - i(vd2)) > 1n
  echo "pair_offset: branch currents $&i(vd1) and $&i(vd2) A, the servo did not settle"
  quit 1
end

let offset_mv = 1000 * abs(v(g1) - v(g2))
let source_v = v(s)
print offset_mv source_v
.endc
.end
