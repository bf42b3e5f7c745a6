* body count with the schematic leaves beside the extracted ones
.include parent.spice
.include schematic/cells.spice
xdut vdd 0 out count_top
vdd vdd 0 1
.end
