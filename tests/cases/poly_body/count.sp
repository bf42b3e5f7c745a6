* body count
.include parent.spice
xdut vdd 0 out count_top
vdd vdd 0 1
.end
