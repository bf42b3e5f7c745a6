* iridium-quiet loop stability bench
.include ../cells/iq_vref.spice

* supply, trim drivers and regulator input as in the fixture of the other benches
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vsl 10
lsup vsl vdd 1n
vt3 t3 0 dc {vdd} pwl(0 0 10u {vdd})
rtrim3 t3 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
cload vref 0 1p
iload vref 0 100p

* the blocks and wire loads of iq_vref, with the amplifier output split from VG
xstartup vdd 0 vg su v1 hold iq_startup
xcore v1 v2 s1 s2 su 0 iq_core
xmirror vdd vg v1 v2 d3 iq_mirror
xamp vdd 0 s2 s1 vga vg hold iq_erramp
xtrim vdd 0 d3 tap trim3 trim2 trim1 trim0 iq_trim
xfilter tap vref 0 iq_filter
cwvg vg 0 40f
cwv1 v1 0 15f
cwv2 v2 0 15f
cwd3 d3 0 20f
cwtap tap 0 20f
cwref vref 0 30f

* loop break, closed until the AC run
* The inductor is a short and the capacitor a few fF while the circuit settles.
lbreak vga vg 1p
cbreak vg vinj 1f
vinj vinj 0 dc 0 ac 1

* start Newton from the released start-up, the state that the guard run ends in
.nodeset v(hold)=0
.options num_threads=1 reltol=1e-5 vntol=1e-8 method=gear
.control
set wr_singlescale
set wr_vecnames

* settle from the supply ramp
save v(vref) i(vsup)
tran 1u 500u 0 0.5u
let vref = v(vref)
let idd = -i(vsup)
wrdata settle.data vref idd

* operating point, loop still closed
op
let vref = v(vref)
let idd = -i(vsup)
let point = vector(1)
setscale point
wrdata op.data vref idd

* open the loop at VG for AC and take the return ratio
alter lbreak = 1g
alter cbreak = 1
save v(vg) v(vga)
ac dec 20 10 100meg
let ratio = -v(vga) / v(vg)
let t_re = real(ratio)
let t_im = imag(ratio)
wrdata loop.data t_re t_im
.endc
.end
