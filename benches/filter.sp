* filter bench
.include ../cells/iq_filter.spice
vin in 0 dc 0.6 ac 1
xdut in out 0 iq_filter
cl out 0 1p
.control
ac dec 20 10 1meg
let g = mag(v(out))
meas ac f3 when g=0.7071
let tau = 1/(2*3.14159265*f3)
print tau
echo "cwd:"
shell pwd
shell ls
.endc
.end
