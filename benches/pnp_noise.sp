* iridium-quiet PNP unit noise comparison
* core alone with forced branch currents, both candidate units, V1 - V2 as the output

* W0p68L0p68 core
ia1 0 a1 5u
ia2 0 a2 5u
xqa1 0 0 a1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xra1 a2 ae2 0 sky130_fd_pr__res_xhigh_po w=5.73 l=87
xqa2a 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2b 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2c 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2d 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2e 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2f 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2g 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqa2h 0 0 ae2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xra2 a1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=668
xra3 a2 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=668

* W3p40L3p40 core
ib1 0 b1 5u
ib2 0 b2 5u
xqb1 0 0 b1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xrb1 b2 be2 0 sky130_fd_pr__res_xhigh_po w=5.73 l=87
xqb2a 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2b 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2c 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2d 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2e 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2f 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2g 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2h 0 0 be2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xrb2 b1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=668
xrb3 b2 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=668

* a source for .noise, on nothing
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.options num_threads=1
.control
* the kit's resistor body is silent in ngspice, so these figures hold the PNP noise alone
noise v(a1,a2) vdummy dec 20 1k 1meg
setplot noise1
let en_1k_w0p68_nv = onoise_spectrum[0] * 1e9
print en_1k_w0p68_nv
setplot noise2
let vn_w0p68_uvrms = onoise_total * 1e6
print vn_w0p68_uvrms
noise v(b1,b2) vdummy dec 20 1k 1meg
setplot noise3
let en_1k_w3p40_nv = onoise_spectrum[0] * 1e9
print en_1k_w3p40_nv
setplot noise4
let vn_w3p40_uvrms = onoise_total * 1e6
print vn_w3p40_uvrms
.endc
.end
