* mid code, driven from logic on the same supply
vt3 t3 0 dc {vdd} pwl(0 0 10u {vdd})
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
