* iq_core
.subckt iq_core V1 V2 S1 S2 SU VSS

* Q1, two units
* W0p68L0p68 unit: its flicker at this current is about six times below the W3p40L3p40 unit
* Two units halve Q1's current density. The unit's emitter resistance and high-injection knee
* (re 219 Ohm, ikf 33 uA falling with temperature) act like 1 to 1.6 kOhm in series with one unit,
* which does not follow the poly corner, so with one unit the resistor corner moved the slope of Vref
* by -18 and +24 ppm/C.
xq1a VSS VSS V1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1b VSS VSS V1 sky130_fd_pr__pnp_05v5_W0p68L0p68

* Q2, thirty-two units around Q1
* A ratio of 16 raises delta-VEB, and R1 with it, by ln 16 / ln 8 over a ratio of 8 at the same
* PTAT current, so the amplifier's and the taps' noise reach Vref with that much less gain.
xq2_01 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_02 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_03 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_04 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_05 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_06 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_07 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_08 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_09 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_10 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_11 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_12 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_13 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_14 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_15 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_16 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_17 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_18 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_19 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_20 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_21 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_22 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_23 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_24 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_25 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_26 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_27 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_28 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_29 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_30 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_31 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_32 VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* dummy ring and centre, shorted
xqd01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd25 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd26 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd27 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd28 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd29 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68

* R1, four units of 9.62 kOhm in series
* Units are 5.73 um wide because the taps turn any ratio error of R2 and R2' into V1 - V2.
* Four short units keep R1 inside the height of the R2 block.
* R2/R1 = 6.13 centres the box TC between slow_cold and fast_hot with the kit's resistor TC on every body
xr1a V2 R1A VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.19
xr1b R1A R1B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.19
xr1c R1B R1C VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.19
xr1d R1C E2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=27.19

* R2, fifteen units, tap S1 thirteen units up and start-up tap SU eight units up
* The amplifier's noise reaches Vref divided by the tap share, and the divider adds its own
* thermal noise at the tap, so the tap sits as high as the pair tail allows: at 13/15 the tail
* keeps about 70 mV over its saturation voltage at ss, 1.62 V and -40 C (25 mV with the first,
* narrower input pair), and at 15/15 it would fall into triode.
xr2a01 V1 R2A1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a02 R2A1 S1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a03 S1 R2A3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a04 R2A3 R2A4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a05 R2A4 R2A5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a06 R2A5 R2A6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a07 R2A6 SU VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a08 SU R2A8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a09 R2A8 R2A9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a10 R2A9 R2A10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a11 R2A10 R2A11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a12 R2A11 R2A12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a13 R2A12 R2A13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a14 R2A13 R2A14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2a15 R2A14 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54

* R2', the same string on V2
xr2b01 V2 R2B1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b02 R2B1 S2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b03 S2 R2B3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b04 R2B3 R2B4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b05 R2B4 R2B5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b06 R2B5 R2B6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b07 R2B6 R2B7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b08 R2B7 R2B8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b09 R2B8 R2B9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b10 R2B9 R2B10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b11 R2B10 R2B11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b12 R2B11 R2B12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b13 R2B12 R2B13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b14 R2B13 R2B14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xr2b15 R2B14 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54

* dummy units at each end of the R2 block and past R1, shorted
xrd1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xrd2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54
xrd3 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=44.54

.ends iq_core
