* Loop probe at the cut from vga to vg
* vprobe injects in series and iprobe in shunt on the vg side, and vsense carries the current into vg's load.
* At DC the sources are 0 V and 0 A, so the loop stays closed with both sides loaded.
vprobe vga vcut dc 0 ac 0
iprobe 0 vcut dc 0 ac 0
vsense vcut vg dc 0
