# Fast settle

A switch across Rf now carries the output while the core starts, so the start-up is set by the core and not by the output filter. `iq_settle` holds the switch closed from power-up until its timer has run for a fixed time after HOLD falls, then opens it for good and raises READY. The start-up to 1% of the final Vref takes 27 to 47 us at every corner and both temperature ends with the kit's resistor TC restored, where it took about 456 us at slow_cold and -40 C before.

Unless a section says otherwise, the figures come from `signoff run signoff/iq_vref.toml -j 2` at commit 72b5365, with `iq_core`, `iq_mirror` and `iq_pair` extracted and the kit's body TC on every `res_xhigh_po`.

## Ports

| Cell | Ports, in order |
|---|---|
| `iq_filter` | IN OUT VSS BYPASS |
| `iq_settle` | VDD VSS HOLD BYPASS READY |

BYPASS high closes the switch. READY rises once the switch has opened and stays high until the supply is lost. Neither pin leaves `iq_loop`, and `iq_vref` keeps its ports.

## Bypass switch

The switch is one `nfet_01v8` of 1/0.15 between TAP and VREF, with its gate on BYPASS. With the gate at VDD it gives about 5.4 kOhm at ss, -40 C and 1.62 V with both ends at 0.6 V, against the tap's share of R3 of about 160 kOhm there. A 0.42/0.15 device gave 29 kOhm in the same lone-device run, because of the narrow-width bin. Open, the switch has its gate at VSS and about -0.6 V of VGS, so its channel is far off and only its drain diode on VREF leaks.

The `leak` bench holds both ends of `iq_filter` at 0.600 V with BYPASS at VSS and reads the current in the source on OUT. It also puts 1 mV across Rf for the open resistance and reads the switch's channel conductance.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| Leakage into VREF (pA) | 0.60 | 0.60 | 3.47 | 10 at fast_hot |
| Rf with the switch open (MOhm) | 1.411 | 1.927 | 1.003 | |
| Rf lowered by the open channel (%) | 5e-14 | 2e-21 | 3.5e-9 | 2 |

The tt and slow_cold leakage is ngspice's gmin on the two junctions. These three columns come from `signoff sim signoff/iq_vref.toml leak --corner tt,slow_cold,fast_hot --samples 0 --schematic` on the working tree before commit c0e635f, with the same switch.

## Timer

The timer charges a 2 pF MIM capacitor (31.5 x 31.5 um) with about 8 nA from a stack of three 0.42/15 PMOS. The stack mirrors a bias leg of one 0.42/1 PMOS diode and one `res_xhigh_po` unit of 0.35 x 400 um, so the bias is (VDD - VSG)/R, 0.13 uA at slow_cold and -40 C and 0.50 uA at fast_hot and 105 C. An NMOS held on by HOLD keeps the capacitor at VSS through the supply ramp and the hold. Once HOLD falls the capacitor charges until a long inverter (0.5/10 and 0.42/10) trips at about 0.7 V. A weak PMOS (0.42/20) then pulls the capacitor to VDD and keeps it there, the bias leg switches off, and the logic drops BYPASS and raises READY. The resistor is `res_xhigh_po` and the capacitor MIM so that the timer follows Rf, R3 and Cf in process and temperature.

After the timer has ended the block draws only leakage: 0.015 nA at tt (`timer` bench, row `settle_static`). While the timer runs it draws 0.14 to 0.55 uA (`idd_running_na`). The `iq` bench reads 31.518 uA at tt, equal to its figure at 1bcc211 with the TC restored (31.518 uA, `signoff sim signoff/iq_vref.toml iq --corner tt --samples 0 --schematic` on a copy of that commit).

### Sizing

The rule is that the timer covers twice the time that VREF takes, from the release and through the closed switch, to come within 0.1% of the tap at slow_cold, -40 C and high cap. The `startup` bench prints that time as `t_track_us`: the time from HOLD's fall until VREF stays within 0.1% of the tap's final value (the mean of the last 5% of the run). It was measured with the timer capacitor made ten times larger, so that the switch stayed closed for 531 us: 85.28 us after a release at 15.55 us (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 0 --schematic`, on the working tree before commit c0e635f).

The capacitor was then sized for 2.26 times that time, so that the row `bypass_cover` (timer over tracking time, at least 2) keeps its 10% margin. The extracted run gives a timer of 192.77 us and a tracking time of 85.04 us there, 2.27 times.

Note that the 0.1% time is set by the core and not by the filter pole. Through the closed switch VREF differs from the tap only by the switch's drop (about 2 mV while the tap rises at 35 mV/us, microvolts once it has settled), and the tap's share of R3 against Cf is a pole of about 7 us. The core itself settles slowly: the amplifier's sink-bias filter (NBF in `iq_erramp`) starts from 0 V and charges through its four triode NMOS with a time constant of 20 to 30 us. At slow_cold and -40 C NBF rises from 0.45 V at 20 us to 0.695 V by 200 us, and the tap overshoots to 1.42 mV over its final value at 70 us and is within 0.62 mV at 100 us. At slow_cold and 105 C it overshoots by 3.1 mV at 50 us. A shorter tail of NBF would shorten the timer and READY.

### Spread

The `timer` bench runs `iq_settle` alone with HOLD falling at 20 us (`signoff sim signoff/iq_vref.toml timer --corner tt,slow_cold,fast_hot --at temp=-40,27,105 --samples 0 --schematic` at commit f1df96d). The timer is longest at slow_cold and 105 C and shortest at fast_hot, where it is 11% under its slow_cold and -40 C length.

| Corner | -40 C | 27 C | 105 C |
|---|---|---|---|
| tt | 189.0 us | 221.5 us | 237.6 us |
| slow_cold | 192.7 us | 260.5 us | 323.1 us |
| fast_hot | 179.9 us | 181.6 us | 171.6 us |

In the whole circuit the timer covers 2.27 to 8.31 times the tracking time at the six corner and temperature points. On the 20 mismatch samples the timer spans 169.8 to 231.7 us at slow_cold (cover 1.99 to 2.77) and 154.4 to 199.8 us at fast_hot (cover 3.35 to 4.37). Even at the shortest sample VREF is within 0.1% of the tap when the switch opens, and the start-up time moves by under 1 us.

## Results

| Figure (row) | tt -40 C | tt 105 C | slow_cold -40 C | slow_cold 105 C | fast_hot -40 C | fast_hot 105 C | Limit |
|---|---|---|---|---|---|---|---|
| Start-up to 1% (`startup_fast`), us | 34.79 | 31.19 | 46.37 | 42.77 | 27.11 | 34.32 | 100 |
| Release (HOLD falls), us | 12.25 | 17.10 | 15.95 | 23.93 | 10.47 | 14.60 | |
| VREF within 0.1% of the tap, us after release | 47.62 | 63.11 | 85.04 | 92.21 | 21.68 | 46.02 | |
| Timer, us | 189.0 | 237.5 | 192.8 | 323.1 | 180.1 | 171.8 | |
| Timer over tracking time (`bypass_cover`) | 3.97 | 3.76 | 2.27 | 3.50 | 8.31 | 3.73 | at least 2 |
| VREF minus the tap 0.5 us before the opening, uV | -0.0002 | -0.006 | 0.11 | -0.014 | 0.0001 | -0.0001 | |
| Vref step at the opening (`bypass_step`), uV | 17.2 | 18.3 | 12.4 | 13.1 | 24.4 | 28.6 | 200 |
| READY rises, us | 201.3 | 254.6 | 208.7 | 347.1 | 190.6 | 186.4 | |
| Peak supply current (`startup_peak`), uA | 36.2 | 45.0 | 26.7 | 46.6 | 47.2 | 50.9 | 60 |
| HOLD, BYPASS, READY edges | 2, 2, 1 | 2, 2, 1 | 2, 2, 1 | 2, 2, 1 | 2, 2, 1 | 2, 2, 1 | 2, 2, 1 |

On the 20 mismatch samples at slow_cold and at fast_hot the start-up takes 33.6 to 46.7 us (`startup_fast_mismatch`), with two HOLD edges in every sample. VREF minus the tap at 105 C, read by the `tc` bench over the last 30 us of its 105 C run, is 4.0, 4.6 and 3.5 uV at tt, slow_cold and fast_hot (`hot_offset`, at most 20 uV). The `startup_cold` row reads 46.37 us against its 425 us ceiling.

The other rows are met with the switch in place: noise 31.10, 23.35 and 42.37 uVrms, psrr 54.05, 53.01 and 53.36 dB, loop phase margin 85.1, 81.6 and 88.3 degrees, filter tau 58.04, 88.46 and 36.63 us, line 0.25 mV at most, and Vref 0.6017, 0.6004 and 0.6033 V at tt, slow_cold and fast_hot. The trim range is 8.58% down and 7.55% up at least, with steps of 1.026 to 1.080%. At tt the psrr, noise, loop, filter, vref and iq benches read the same on the schematic as at 1bcc211 with the TC restored, to the printed digits except the filter tau (58.044 against 58.042 us). The operating points of the psrr, noise, loop and filter runs have BYPASS at 28 nV and READY at the supply at tt, and the measure now fails an operating point whose bypass is not open. The `tc` row still misses at fast_hot (70.51 ppm/C), as it did at 1bcc211 with the TC restored.

### Crossings

`signoff run signoff/iq_crossings.toml -j 2` at commit 72b5365 runs the start-up at ff with high resistors and ss with low resistors, at -40, 10 and 105 C and 1.62 and 1.98 V. The start-up takes 25.7 to 45.2 us, BYPASS has two edges and READY one everywhere, and the step at the opening is 10 to 24 uV. The timer's cover is smallest at ss with low resistors, -40 C and 1.62 V (2.02), where the low resistors shorten the timer and the slow transistors lengthen the core's tail. The row `peak_crossed` fails there at 105 C and 1.62 V with 72.19 uA. The peak is a spike of the core at the release, 25.1 us into the run, and commit 1bcc211 with the TC restored already gives 69.97 uA at that point. With the switch held open or the timer's bias removed in a copy of the run it reads 71.88 and 72.35 uA, so the spike's sampled height moves by about 2 uA with the time steps and not with the new blocks.

## Attempts and failures

### Timer of the first cut

The first `iq_settle` used two `res_xhigh_po` units of 0.35 x 100 um, a single 0.42/15 charger, a 37 x 37 um capacitor, a 0.5/4 and 0.42/4 sense inverter and a 0.42/1 snap device. At slow_cold the timer ran 54.7 us at -40 C and 79.8 us at 105 C, and the start-up took 46.1 us (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 0 --schematic`, working tree before c0e635f). The timer was far under twice the 85 us tracking time, so it was lengthened.

### Charger longer than the kit's bins

A single 0.42/45 charger stopped ngspice with "could not find a valid modelname", because the kit's `pfet_01v8` bins end at 20 um of length. The charger is a stack of three 0.42/15 devices.

### Supply spike when the timer ends

With the charger stack, still with two 100 um resistor units and the 37 x 37 um capacitor, the peak supply current at fast_hot and 105 C rose to 57.4 uA at 136.6 us, the end of the timer. A run with the device currents saved showed the 0.42/1 snap PMOS charging the timer capacitor with 9 uA in one step, on top of the sense inverter's crossover current. The snap device is now 0.42/20 (about 1 uA), the sense inverter and the second stage are 10 um long, and the peak there is 49.6 uA on the schematic, set by the release as before (49.5 uA at 1bcc211 with the TC restored).

### READY glitch during the supply ramp

At tt and slow_cold, 105 C, READY showed three edges. The saved READY reached 72% of a 0.71 V supply during the ramp: the long second stage had not yet pulled DONE down, so BYPASS lagged and READY followed the supply. An NMOS on DONE, held on by HOLD, now keeps DONE low while the start-up holds, and READY has one edge at every corner.

### READY against BYPASS in one time step

The bench first compared the 50% crossings of BYPASS and READY and failed at fast_hot and -40 C with READY "before" the switch opened. Both edges fell inside one time step of about 90 ns, so the interpolated crossings said nothing about their order. The measure now fails only when a sample has both above half the supply, and the READY inverter is skewed (0.42/0.5 NMOS, 0.42/4 PMOS) so that it trips at 0.60 to 0.63 V, where the switch has no gate drive left. For the same reason the bench prints the time at which READY rises and not its edge time, which ngspice does not resolve.

### Bias string in the negative-resistance state

On mismatch sample 8 at slow_cold the timer ended after 42.8 us. A copy of the run with the bias string saved showed its three inner nodes jump in one step at 14.93 us to -619, 955 and 3470 V, with 1.4 mA flowing, into the kit's negative-resistance state of `res_xhigh_po`. The inner nodes between units carry only femtofarads and no transistor. The bias resistor is now one 400 um unit, whose ends sit on transistor nodes, and the 20 samples of the extracted run end their timers at 170 to 232 us.

### Trim string in the negative-resistance state

With the single bias unit, mismatch sample 5 at slow_cold ended with VREF at -0.82 V. The trim string's nodes jumped at 4.16 us, with the supply at 0.67 V, to near -1 V in one step. The trim string is unchanged, and the same sample started with the four-unit bias string, so the new devices only changed the time steps and with them the Newton path. This is the hazard of the ladder bench's code change, and the fix is the same: the `startup` bench now sets `chgtol=1e-16`, so the step control sees the femtofarad nodes. All 20 samples then start (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 20 --schematic`, working tree before c0e635f), the nominal start-up and timer moved by under 0.3 us, and the extracted run's 40 samples at slow_cold and fast_hot all start.

## Waveforms looked at

- slow_cold, 105 C, first cut: the tap, VREF, VG, V1, V2, S1, S2, the amplifier's NBF, NB, X, FP and CC, the start-up's latch, HOLDW, CA and CMP, the tail and D3, from 0 to 1 ms. The tap's slow tail follows NBF, which charges with a time constant of about 25 us, and X, CC and VG move with it. The start-up's nodes settle within 10 us of the release.
- fast_hot, 105 C, with the 0.42/1 snap device: the supply current and the drain currents of the sense inverter, the snap device, the second stage and the charger, around the end of the timer. The spike came from the snap device.
- slow_cold at -40 and 105 C and fast_hot at 105 C, final cell: HOLD, TIMER, RUN, DONE, BYPASS, READY, PB, NB, the tap, VREF and the supply from 0 to 1 ms. TIMER rises linearly from the release, RUN falls over about 10 us, BYPASS and READY switch once, VREF steps by 12 to 25 uV, and PB floats up towards VDD once the bias leg is off. BYPASS follows the supply only above about 1 V of the ramp, while the core is still dead and the tap under 20 mV.
- slow_cold, samples 8 and 5: the bias string's and the trim string's inner nodes, finely around the jumps.
- slow_cold, -40 C, final cell: the tap, VREF, NBF and VG to 400 us, for the tracking time above.

No node chattered, rang or rested in a false state in the final runs.

## Model block run

`benches/blocks.py` instantiates `iq_filter` with three ports in its filter block run, so the `model` and `trimmed` benches stop at that run. That fixture must tie BYPASS to VSS (`xfilter in out 0 0 iq_filter`), so that the switch is open and the run measures Rf and the pole as the circuit has them after start-up.
