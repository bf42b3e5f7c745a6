* iq_vref
.include iq_erramp.spice

.subckt iq_vref VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0
xloop VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0 VG VG iq_loop
.ends iq_vref

* the reference with the amplifier output (OUT) apart from the mirror gate line (VG)
* The top joins the two, and the loop bench probes the loop between them.
.subckt iq_loop VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0 OUT VG

xstartup VDD VSS VG SU V1 HOLD iq_startup
xcore V1 V2 S1 S2 SU VSS iq_core
xmirror VDD VG V1 V2 D3 iq_mirror

* INP on the R1 side, so VG rises when V2 rises above V1
xamp VDD VSS S2 S1 OUT VG HOLD iq_erramp

xtrim VDD VSS D3 TAP TRIM3 TRIM2 TRIM1 TRIM0 iq_trim
xfilter TAP VREF VSS BYPASS iq_filter

* bypass of Rf from power-up until a fixed time after the release
xsettle VDD VSS HOLD BYPASS READY iq_settle

* estimated wire loads
cwvg VG VSS 40f
cwv1 V1 VSS 15f
cwv2 V2 VSS 15f
cwd3 D3 VSS 20f
cwtap TAP VSS 20f
cwref VREF VSS 30f
cwbyp BYPASS VSS 10f
cwready READY VSS 10f

.ends iq_loop
