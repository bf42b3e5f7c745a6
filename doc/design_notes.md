# Design notes

These notes record each design failure met while the first transistor cut was brought up, with its cause and the fix that is now in the cells. Figures come from `signoff sim signoff/iq_vref.toml BENCH --corner CORNER` runs of the named bench on the schematic, unless a note says otherwise.

## PNP unit

The unit was chosen with `make pnp-noise`, which runs `benches/pnp_noise.sp` on the kit's own library at tt. The deck is a core alone with forced 5 uA branch currents and both candidate units in the same 1:8 arrangement, reading the noise of V1 - V2 from `.noise` at tt and 27 C. The kit's resistor body is silent in ngspice, so these figures hold the PNP noise alone.

| Unit | Density at 1 kHz | Integrated, 1 kHz to 1 MHz |
|---|---|---|
| `pnp_05v5_W0p68L0p68` | 18.0 nV/rtHz | 15.1 uVrms |
| `pnp_05v5_W3p40L3p40` | 109.5 nV/rtHz | 16.1 uVrms |

The small unit has about six times less flicker at 1 kHz, so the core uses `pnp_05v5_W0p68L0p68`. Its larger VEB moves the zero-TC ratio, so R2/R1 is 7.68 here and not the 9.72 of the plan, which was worked out for the large unit.

## Start-up that overpowered the amplifier

The first start-up pulled VG down with an NMOS switch until the sense current crossed its threshold. The comparator output only reached one lvt VSG above its inputs (0.61 V), so the switch was too weak to start the core at all. A stronger pull started it, but the core then overshot to three times its final current, the amplifier slewed VG back through the dead zone on release, and the circuit settled into a relaxation oscillation of about 40 us.

The start-up now injects a small current into V1. With V1 above V2 the amplifier itself drives VG down, so the loop stays in control and only moves its balance point above the final current until the comparator lets go. A gain stage and two inverters give the comparator rail levels, and a weak pull on VG (two long NMOS in series) biases the amplifier, whose tail is a leg of the mirror.

## Amplifier bias taken from its own output

With the tail and the second-stage sink biased from the amplifier output, the sink formed a positive loop at the output node. The return ratio measured at VG came out at 60 dB with a phase of 180 degrees at 10 Hz, which is a loop of the wrong sign. The amplifier now has a BIAS input, tied to VG at the top, so a break at VG opens every path at once. The sink bias also passes a 20 to 60 kHz filter, because without it a fast path through the sink held the loop gain near 0 dB from 1 to 10 MHz. After both changes the phase margin at tt is about 80 degrees at a crossover near 290 kHz.

## Sense leg out of ratio

A 1.25 um wide sense transistor against a 20 um wide mirror device gave the wrong ratio in subthreshold, because the two widths fall in different model bins. The sense leg is now one more unit of the mirror (5/10), and the mirror branches are four such units each.

## Short res_xhigh_po units

The kit's `res_xhigh_po` body multiplies its value by a voltage factor that reaches zero near 7 V across a unit 0.8 um long, and turns negative beyond. A Newton step that put a few volts across one trim step found a state in which that step sourced about 5 mA, and the supply was driven above 1.9 V. Each trim step is now four 5.73/14.4 units in parallel, which moves the threshold to about 95 V. The same hazard produced states of 10^8 V at the far end of the Miller resistor, whose node has no DC path, so that resistor is `res_high_po`, whose model is linear, and the sink-bias filter resistor is four long NMOS in triode.

## DC sweeps and operating points

DC sweeps of temperature and supply jumped between solutions, and an operating point at the locked corners could land in a dead state with the amplifier unbiased and X undefined. Two changes removed the dead state. The start-up now holds a keeper on FP while it injects, so X goes high and the second stage is off, and the second stage is wide enough that it always outruns the sink. The temperature and line benches still use one transient for each temperature and a slow supply ramp, because gmin stepping in a DC sweep can reach the false resistor states above. The small-signal benches start Newton with every logic node at its rail (`.nodeset` on the start-up logic, and on the trim decoder for the psrr and noise benches). The loop bench builds `iq_loop`, the top cell's blocks with the amplifier output apart from VG, so it shares the wiring of `iq_vref`. Without it the operating point at slow_cold passed through false resistor states on its way, and ngspice reported an overflow although it ended in the right state.

## Offset from the taps and the loads

The first mismatch runs gave an untrimmed sigma of about 25 mV against a 10 mV budget. The taps turn any ratio error of R2 and R2' into V1 - V2, and 1.41 um wide units put about 2.3 mV there. The core resistors are now 5.73 um wide, the mirror units 5/10, and the first-stage loads 8/20 lvt devices. In the whole `signoff run signoff/iq_vref.toml` of the final cells, the 20 tc samples at tt give Vref at 27 C from 0.5884 to 0.6246 V with a sigma of 8.8 mV, inside the 10 mV budget.

## First-stage loads

Loads in weak inversion (8/10) kept the line flat but gave 82 uVrms of noise at tt, mostly their flicker. Loads in strong inversion (2/20) lowered the noise but left the pair with 40 mV of drain-source voltage at 105 C, where Vref fell by 7 mV. They also made the line 2.3 mV at -40 C. The loads are now 8/20 lvt devices, and the sense taps sit at 0.73 of R2. Both together give 44 uVrms and a line of 0.75 mV at tt.

## Stacked lvt loads

Loads of two 4/20 lvt devices in series for each side cut the flicker further, but the gate area they put on DP and DN slowed the folded path so much that the loop oscillated and Vref ended near 0.49 V at tt. They were replaced by one 8/20 lvt device a side.

## A keeper on X and a tail trickle

To remove the dead DC state, a tail trickle current and then a keeper on X were tried first. Both made Newton fail at most steps of a DC sweep, and a later sweep found X at -1.1 V with the far end of the Miller resistor at 5 x 10^8 V. The keeper now acts on FP, a diode node, and the Miller resistor is res_high_po. A 1 TOhm rshunt on every node was also tried for the DC sweeps, and dropped, because operating points with it landed in false states more often.

## Renamed tap

When the start-up tap was moved, a rename left the comparator gate on the sense string's 11/15 node instead of ST, so the start-up let go early and stayed on at 105 C. The gate is on ST again.

## Long narrow NMOS at ss and -40 C

The kit's `nfet_01v8` with w = 0.42 and l = 20 returns NaN at zero drain-source voltage at ss, -40 C and low resistors, which stopped every run at that crossing. Such devices are now 0.5 um wide.

## Start-up comparator headroom

With the comparator inputs on the amplifier taps (0.73 of VEB1), its tail had no room at 1.62 V and -40 C, and the start-up never released at slow_cold. With the inputs at 4/15 of R2, its NMOS loads had no room at 105 C. The comparator now reads a separate tap of R2 at 8/15 (SU), against the same fraction of its sense string, and the core starts at tt, slow_cold and fast_hot at both temperature ends.

## Second stage latched low

At fast_hot the core started and then stayed at about three times its current with Vref near 0.80 V. The sink bias comes from VG, so at high current the sink grows with the mirror, and a 12 um wide second stage could not pull VG back up. The second stage is now 36 um wide.

## Supply current under the guard

In the first whole run, 3 of the 40 start-up samples at slow_cold ended at 20.7 uA, under the 21 uA floor of the operating-point guard, although they were alive. The second-stage sink now runs at 6 uA from a 2 uA bias leg, which raises the supply current at tt to 28.3 uA and also moves the second-stage pole up.

## Line bench that began too early

The line bench first began its slow supply ramp 550 us after power-up. At slow_cold the start-up takes about 430 us, so the output filter still carried 1.2 mV of its own settling when the ramp began, and the bench read 1.95 mV of line change at -40 C. The ramp now begins at 1 ms, and the per-temperature transients of the `tc` bench and the `vref` and `startup` runs last 1 ms for the same reason. The multiplexer switches also became lvt devices, because a regular nfet keeps only about 0.1 V of overdrive at 0.6 V, 1.62 V and -40 C. The line at slow_cold and -40 C is then 0.39 mV.

## Start-up that chattered after release

The start-up comparator re-engaged after each release. A startup run with HOLD, VG, V1, V2 and the supply current saved showed HOLD toggling 8 to 16 times at every locked corner and both temperature ends, for 22 to 55 us after the ramp, while the supply current peaked at 78 to 157 uA. Four causes were found, one after the other, each in a startup run at tt, slow_cold and fast_hot with those nodes saved:

- The strong FP keeper in the amplifier held the first stage off while HOLD was high, and let it go in one step at release. The step coupled through the Miller capacitor into VG and dipped the core current below the comparator's threshold, which set HOLD again. The keeper is now a current of about 0.1 uA from a chain of three long PMOS, switched by a local inverter, so the first stage starts from a defined state and is not kicked at release.
- The 1 uA injection into V1 drove the core to about 65 uA before the comparator let go. The injection is now about 0.1 uA, from three 0.42/20 PMOS in series, so the core rises to its final current at the pace of the filter.
- The always-on NMOS load of the comparator's gain stage pulled HOLD low for a few microseconds of the supply ramp, before the core had any current, and gave one extra pair of edges. The load is now a mirror leg (`xmgp`, 0.42/10) driven from VG, so it carries no current while the core is dead, and a 0.3 pF MOS capacitor on its drain holds the node through the ramp.
- With HOLD falling, nothing stopped a later dip from setting it again. A release latch now holds the released state: two chains of three 0.42/20 PMOS charge the latch node, and a PMOS switch from the comparator node keeps it there until the supply falls. Chains of five and of eight devices were tried first and were too weak to hold the latch at fast_hot and 105 C.

The VG pull (`xmpd1`, `xmpd2`) is now always on, because switching it off at release gave a step of its own. Its current is a few nanoamps. After the changes, `signoff sim signoff/iq_vref.toml startup --corner C --samples 0` at tt, slow_cold and fast_hot, both temperature ends, reads 2 HOLD edges everywhere, a peak supply current of 25.7 to 45.6 uA against the 60 uA budget, and a start-up time of 389.7 us at slow_cold and -40 C. The `startup` bench now prints `hold_edges` and `idd_peak_ua`, judged by the rows `startup_edges`, `startup_edges_mismatch` and `startup_peak` of `signoff/iq_vref.toml` and by `edges_crossed` and `peak_crossed` of `signoff/iq_crossings.toml`.

## Body noise lost on the extracted core

The body-noise sources were written from the schematic cells, with each node named by its schematic instance path. Once `iq_core` is simulated from its extraction, its resistors are renumbered (`x1`, `x7` and so on, of `res_xhigh_po_5p73`), so the named nodes no longer exist and the core's body noise either breaks the run or drops out unseen. The noise bench is now a command bench, `benches/noise.py`. It reads `$SIGNOFF_NETLIST`, walks the instance tree from the bench's top instance down to every kit body, and writes each source from the extracted w and l. A quick pre-run has ngspice list the expanded circuit, and the bench fails unless every body that ngspice built carries exactly one source. The bench prints both counts (`body_sources`, `xhigh_bodies`) and `vn_body_uvrms`, the share of the added sources. With the core, mirror and pair extracted, `signoff sim signoff/iq_vref.toml noise --corner C --samples 0` placed 128 sources on 128 bodies at every corner, and the tt total (44.140 uVrms) matched the schematic run (44.138 uVrms) of the first amplifier, so the core's body noise is kept.

## Schematic copies of the drawn leaves

`cells/iq_vref.spice` includes only the parent cells (`iq_erramp`, which instantiates `iq_pair`), and the leaves come from the library that signoff assembles. In the run folder of `signoff sim signoff/iq_vref.toml vref --corner tt --samples 0`, `cells.spice` holds `iq_core`, `iq_mirror` and `iq_pair` once each, under the heading "extracted by Magic", and the deck `run.sp` defines none of them. The signoff summary line of the same run lists only `iq_startup`, `iq_trim` and `iq_filter` as schematic. Note that signoff still labels such a row "met on the schematic" in its log and `values.csv`, because three leaves have no layout.

## Start-up time with the resistors' temperature coefficient

ngspice drops the temperature coefficient of the `res_xhigh_po` body, which the kit gives as tc1 = -1.47e-3 - 5e-7 Rs per K and tc2 = 2.7e-6 per K2 about 25 C. At about 2 kOhm per square that is -2.5e-3 per K, so the body is about 18% higher at -40 C than at 27 C in silicon. The filter resistor and every resistor of the core scale together, so the output path's time constants at -40 C grow by the same 18%. The start-up at slow_cold and -40 C reads 389.7 us as simulated (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 0 --schematic`), so it would reach about 460 us in silicon if the whole of it scaled with the resistors, against the 500 us limit. The project row `startup_cold` holds the simulated figure to at most 425 us, which keeps that silicon estimate at or under 500 us. The model will carry the kit's TC as an option for the datasheet's estimate.

## Temperature sweep read at the trim tap

The `tc` bench ran thirteen 1 ms transients (a 27 C guard run and twelve temperatures) and read VREF after the filter had settled. With its 20 mismatch samples that was the largest share of the CI time. VREF carries no DC current, because the regulator input is a gate, so at DC it equals the trim tap, which settles without the filter's tau. The bench now runs one 1.2 ms transient at 27 C, where it reads VREF and the tap, and six 0.9 ms transients at -40, -10, 10, 55, 85 and 105 C, where it reads the tap alone and fails when the tap still moves by more than 5 uV over the last 30 us. The box TC refines each inner peak or dip with the parabola through it and its two neighbours. The project row `tap_offset` holds VREF and the tap within 5 uV at 27 C at every corner.

The two benches were compared on the schematic with the first amplifier. The old 13-run bench gave 24.557, 37.017 and 11.357 ppm/C at tt, slow_cold and fast_hot, and the new bench gave 37.061 and 11.342 ppm/C at slow_cold and fast_hot, with a tap offset of 1 uV and 0 uV and a tap drift of 0.6 uV at most. The twelve old slow_cold and tt points refined the same way gave 37.055 and 24.569 ppm/C, and their seven-point subsets gave 37.061 and 24.550 ppm/C. One run of the new bench took 97 s at slow_cold and 101 s at fast_hot, against 145 s and 201 s for the old one, each on a core of its own.

## Trim range upward

`trim_up` reads 7.56% against its 7% limit, a margin of 8%, under the 10% kept on other rows. The figure is seven steps of four equal `res_xhigh_po` units over the mid-code value, a ratio of like resistors, so it moves by less than 0.01% over the three corners (7.556 to 7.560%). Mismatch of the 5.73 um wide units moves it by a few hundredths of a percent. A longer step would buy margin here but take it from `trim_step_max` (1.08% against 1.25%), and the downward range has 23% margin, so the string was left as it is.

## Amplifier noise

At fast_hot the output noise read 58.9 uVrms on the schematic against the architecture's 51 uVrms budget. The per-device split of `.noise` (1 kHz to 1 MHz) put 53% of the output noise power in the four lvt NMOS first-stage loads, mostly channel noise. Each load ran at 1 uA in weak inversion with a gm/I near that of the input pair, so its drain noise reached the input almost undivided. The fold mirror added another 13%.

Each load and each fold-mirror device now sits on a `res_high_po` source resistor (65 kOhm under the loads, 163 kOhm under the lvt fold mirror). The resistor divides the device's noise current and offset by 1 + gm R (2.3 to 2.8 over the corners) and brings the effective gm/I of the loads under half of the pair's. The tail was raised from 2 to 3 uA, which lowers the channel noise of the pair, and the sink bias leg was cut from 2 to 1 uA to pay for it. The loads are 16/10 lvt devices, so the pair keeps 0.21 V of drain-source voltage at fast_hot. Note that `res_xhigh_po` must not be used here, because its body is silent in ngspice and the noise figure would then read low.

The output noise is now 41.4 uVrms at fast_hot, 31.2 uVrms at tt and 24.0 uVrms at slow_cold, from `signoff sim signoff/iq_vref.toml BENCH --corner tt,slow_cold,fast_hot --schematic --samples 0` of every bench. Vref at mid code moved from 0.5996 to 0.6036 V at tt (0.6053 V at fast_hot), inside its 15 mV window and well inside the trim range. The supply current at tt rose from 28.3 to 31.5 uA. After the start-up releases at slow_cold and -40 C, VG dips by about 40 mV and recovers within about 10 us in two or three damped swings, as it did before the change, and HOLD has exactly two edges.

The table gives the split at fast_hot, before and after, from `noise v(vref) vsup dec 20 100 2meg 1` in a copy of that run's deck, as integrated noise from 1 kHz to 1 MHz with the channel and flicker parts in parentheses. Shares are of the output noise power.

| Group | Before (uVrms) | Share | After (uVrms) | Share |
|---|---|---|---|---|
| Loads xmn1 to xmn4 | 42.6 (40.5, 13.2) | 53% | 16.1 (15.3, 5.2) | 15% |
| Load resistors xrn1 to xrn4 | none | | 16.7 | 16% |
| Fold mirror xmp3, xmp4 | 20.9 (15.5, 14.1) | 13% | 6.3 (5.1, 3.7) | 2% |
| Fold resistors xrp3, xrp4 | none | | 7.0 | 3% |
| Input pair | 20.9 (20.0, 5.9) | 13% | 18.2 (17.3, 5.6) | 19% |
| Rest of the amplifier | 1.7 | 0% | 1.8 | 0% |
| Main mirror units | 14.9 (11.0, 10.0) | 6% | 14.7 (10.8, 9.9) | 13% |
| Core resistor bodies (R1, R2) | 20.0 | 12% | 19.7 | 23% |
| Filter resistor bodies | 10.3 | 3% | 10.3 | 6% |
| PNPs | 6.9 | 1% | 6.7 | 3% |
| Everything else | 3.3 | 0% | 3.2 | 1% |
| Output | 58.8 | | 41.4 | |

The input pair is now the largest amplifier share. A further cut needs more pair current or a sense tap nearer the top of R2.

## False state at zero supply

`make crossings` failed the `tc` bench at ss with low resistors and 10 C, at both supply ends, with the tap at 0.43 V and 402 uA from the supply, and the `startup` bench failed the same way there while 0 and 20 C were fine. A copy of the startup deck with V1, V2, VG, the taps and the supply current saved showed V2 at -2250 V from the first time point. The operating point that ngspice solves before the ramp, with the supply at zero, had landed in a false state of the kit's `res_xhigh_po`, whose voltage coefficient gives a negative resistance at tens of volts, and the circuit never left it. Every ramp bench now starts its transient from all nodes at zero (`tran ... uic`), which is what a power-up is. With that change the same point starts normally (Vref 0.6041 V, 36.5 uA, 2 HOLD edges), and a schematic run of `vref`, `startup`, `tc` and `iq` at tt, slow_cold and fast_hot moved no figure by more than 0.3 uA or 0.1 us. The crossings' start-up rows of `signoff/iq_crossings.toml` now include 10 C, so that the case is kept.

## Crossings

`make crossings` runs every bench once, outside CI, at ff with high resistors and ss with low resistors (1.62 and 1.98 V, -40 and 105 C, with `tc` at both supplies and `line` at both temperatures) and at fast_hot with 1.62 V at both temperature ends, with the core, mirror and pair extracted. Its first run found the false state at zero supply described above. After that fix, the run of `make crossings` at commit 40a6260 (18 minutes, R2/R1 = 7.68) met every limit of the specification at every crossing point. After the R1 change (R2/R1 = 7.62, see the TC note below), `make crossings` was run again on a clean clone of commit 3879a72 (10 minutes, exit 0), and it met every limit of the specification at every crossing point, as listed below with the worst point of each. The stretch row `spot_noise` is missed there as at the locked corners (673.6 nV/rtHz at fast_hot, 105 C, 1.62 V).

| Figure | ff, high R | ss, low R | fast_hot, 1.62 V | Limit |
|---|---|---|---|---|
| Vref (V) | 0.5980 to 0.6023 | 0.6006 to 0.6017 | 0.6020 to 0.6029 | 0.585 to 0.615 |
| TC (ppm/C) | 51.1 | 17.8 | 17.5 | 60 |
| Line (mV) | 0.20 | 0.28 | not run | 1.5 |
| PSRR at 10 kHz (dB) | 52.6 | 48.7 | 49.8 | at least 45 |
| Noise (uVrms) | 32.9 | 40.1 | 41.1 | 60 (budget 51) |
| Supply current (uA) | 29.1 | 37.4 | 36.3 | 40 at tt |
| Start-up (us) | 395.1 | 239.5 | 240.3 | 500 |
| Loop phase margin (deg) | 86.0 | 77.2 | 78.5 | at least 50 |
| Filter tau (us) | 75.0 | 44.0 | 44.0 | 100 |
| Trim range down, up (%) | 8.61, 7.55 | 8.63, 7.55 | 8.63, 7.55 | at least 7 |
| Trim step largest, smallest (%) | 1.080, 1.058 | 1.080, 1.079 | 1.080, 1.079 | 0.75 to 1.25 |
| Best code's error, no mismatch (mV) | 2.30 | 1.68 | 2.91 | 4 (row on mismatch samples at tt) |
| HOLD edges | 2 | 2 | 2 | exactly 2 |
| Peak supply current at start-up (uA) | 36.7 | 56.3 | 43.2 | 60 (budget) |

The TC at ff with high resistors and 1.62 V rose from 40.9 ppm/C (run at 40a6260) to 51.1 ppm/C (49.0 at 1.98 V), which keeps 14.9% margin on the 60 ppm/C limit. The rise follows the R1 change, which also moved slow_cold from 41.7 to 52.1 ppm/C; ss with low resistors and fast_hot at 1.62 V moved the other way, from 12.8 and 11.1 to 17.8 and 17.5 ppm/C.

The start-up rows of `signoff/iq_crossings.toml` keep the start-up cases in CI, now at -40, 10 and 105 C. The peak supply current at ss with low resistors, 105 C and 1.62 V is 56.3 uA, 6% under the 60 uA budget, which is less than the 10% margin kept on other rows. Low resistors raise the final current to about 36 uA, and the peak is about 1.5 times that, as at the locked corners, so the figure follows the resistor corner and not a new transient. It is a budget of the architecture, not a limit of the specification, and the row `peak_crossed` holds it in CI. No other block stopped working at a crossing, so nothing was added to `signoff/pending`.

## Block runs for the model

The model's parameters come from block runs of the cells in the simulated netlist, through their ports only, because the drawn leaves are extracted and their inner nodes renamed. Four fixtures failed first:

- The VEB fit of Q1 over V1 forced at 15 mV either side of the operating point missed the middle point by 0.25 mV, because R2's current and the exponential do not separate cleanly that far out. The fit now uses 3 mV either side, and a third point checks it to 11 uV or less.
- A servo that set VG from the current into D1 sent Newton into gmin stepping and once settled with D1 off. VG is now a plain source, found from a coarse sweep and two close points, and the ratios are interpolated to the branch current.
- Forcing the branch current into the top of `iq_trim` let a Newton step overflow a `res_xhigh_po` body. TOP is now held at the operating voltage and the tap resistances are read from its current.
- The amplifier's offset read alone left the model 0.16 mV low at the tap. In the circuit the start-up's standing pull on VG loads the amplifier's output, and that moves the offset by about 30 uV, which is 0.22 mV at the tap. The offset fixture now carries `iq_startup` on the amplifier's output, held at its operating levels.

The amplifier's operating points still need gmin stepping, which `benches/blocks.py` counts, prints and accepts only when the operating point completes and its figures pass their range checks. A transient fallback or a failed source stepping fails the run.

## Filter pole in the model

The model's filter pole is (Rf + R3 tap) Cf, the pole that the mirror current sees, so it reads 63.2 us at tt where the `filter` row reads 58.3 us. The row takes VREF over the trim tap, which leaves out the tap's own resistance. The model uses its pole for the start-up estimate and the noise density, where that resistance is in the path.

## TC with the resistors' temperature coefficient

The first `model` runs, with R2/R1 at 7.68, gave a box TC of 25.9, 41.7 and 12.9 ppm/C at tt, slow_cold and fast_hot as simulated, but 43.9, 28.9 and 64.0 ppm/C with the kit's TC of `res_xhigh_po` applied in the model (`signoff sim signoff/iq_vref.toml model --corner C --samples 0`). The estimate at fast_hot was over the specification's 60 ppm/C. The resistor TC cancels in R3/R2 and R2/R1, but a lower R1 at high temperature raises the emitter currents, and VEB rises by VT ln of that ratio, so Vref tilts upward by about 6 mV over the range at every corner. A sweep of R1 in the model's parameter files showed that 1% on R1 moves the box TC by about 11 ppm/C, in opposite directions in the two views, and that about +0.85% balances them. R1 is now two units of l = 43.87 um (R2/R1 = 7.62). The `model` and `tc` runs at the three corners then gave 35.4, 52.1 and 15.5 ppm/C as simulated and 31.5, 16.7 and 51.5 ppm/C with the resistor TC, and the model still agreed with the transistors within 0.115 mV. The slow_cold figure as simulated keeps 13% margin on the `tc` row. `iq_core` passed its DRC, LVS and balance row again with the longer units (`signoff run signoff/iq_core.toml`). The worst mismatch sample of the `tc_mismatch` stretch row at tt rose from 62.0 ppm/C (CI run at commit 40a6260) to 89.3 ppm/C (sample 18, CI run at commit 9735a2c), under its 100 ppm/C goal, while the TC without mismatch at tt rose by 9.6 ppm/C (25.9 to 35.4 ppm/C). Whether other samples moved as much was not read.

## False state in the trim string's block run

The clean-clone CI run at commit 8f845a4 failed the `trimmed` row with no value at tt, sample 18: in the `iq_trim` block run, code 10 came out with OUT at 1.47 V and 21.6 mA flowing back into the source on TOP, while the other 15 codes took I3 within 1e-6 of each other. The same deck cut down to code 10 alone converged normally, so Newton had started from the previous code's solution and, with only OUT given a nodeset, walked into the negative-resistance state of `res_xhigh_po`. The fixture now gives every node of the string a nodeset at its share of TOP, computed from the units' L/W in the simulated netlist (`string_nodesets` in `benches/blocks.py`). The trim decks of all 60 samples of that run (20 at each corner) were run again with the nodesets, and every code took the same current within 4e-7 of each other at every sample.

## Filter string runaway at a code change

In the same CI run the planted fault `trim_select_swapped` gave no value at slow_cold, because the `ladder` transient of the faulted copy ended with VREF at 3.4 x 10^5 V. A copy of that deck with the filter and multiplexer nodes saved from 4.59 to 4.61 ms showed that at the code change from 7 to 8, within one 6 ns step, the filter string's nodes went to -1305 V, 171 V and 7.8 V and the tap to 16 V, while the supply current stayed at 26.46 uA. The string had landed in the kit's negative-resistance state, which no supply can feed, so the step was a numerical one. The kit's resistor ends carry only femtofarads, and with the default `chgtol` of 1e-14 C the step control did not see the jump. On that copy, trapezoidal integration, 1 us trim edges and `chgtol` at 1e-16 C each removed it. The `ladder` bench now sets `chgtol=1e-16`, which makes the step control see the femtofarad nodes and leaves the stimulus and the integration method as they were. With it the faulted copy's whole ladder at slow_cold stayed under 0.65 V and gave a ladder that is not monotonic, as the fault intends, in 92 s. The product's `ladder` at tt, slow_cold and fast_hot (`signoff sim signoff/iq_vref.toml ladder --corner tt,slow_cold,fast_hot --samples 0`) gave the same range and step figures as before to within 1e-5 %.

## Model and transistors on the same mismatch samples

The block runs of a sample do not draw the same mismatch as the whole circuit of the same seed. ngspice draws each `AGAUSS` in netlist order, and a block run's deck holds one leaf and its fixture, so the same seed lands on other devices. The picks of the two do not line up sample by sample. In the clean-clone CI run at commit 9735a2c, samples 1 to 5 at tt, the model picked codes 8, 9, 8, 8 and 7 from each sample's block runs, and the `ladder` bench picked 7, 7, 9, 7 and 8 on the whole circuit. The whole-circuit benches do share their draws: the `ladder` bench's Vref at code 8 for those samples (608.2, 607.9, 595.5, 608.9 and 602.1 mV) equals the `tc` bench's Vref at 27 C for the same samples, and the datasheet's trim formula applied to those values gives the `ladder` bench's picks.

The two populations are compared instead, at tt, 27 C and 1.8 V, mid code, from the same run:

| Population | Samples | Mean | Sigma | Range |
|---|---|---|---|---|
| Model, from each sample's block runs (`trimmed` bench, `vref_mid_v`) | 20 | 601.69 mV | 6.13 mV | 591.8 to 611.7 mV |
| Whole circuit (`tc` bench, Vref at 27 C) | 20 | 603.05 mV | 6.08 mV | 593.8 to 614.2 mV |
| Whole circuit without mismatch (`tc` bench) | 1 | 601.63 mV | | |

The sigmas agree within 1%. The means differ by 1.36 mV, which is one standard error of a 20-sample mean (6.1 mV / sqrt(20) = 1.4 mV), and the model's mean lies within 0.06 mV of the circuit without mismatch. The error after trim was at most 3.23 mV on the model's 60 samples (`trimmed`) and at most 2.33 mV on the transistors' five (`ladder_trimmed`), both under half a trim step (1.08% of 0.600 V over two, 3.24 mV).

## The body TC put back in every bench

ngspice builds the kit's `res_xhigh_po` body as a B source (`b.<path>.brbody`, with `reciproctc=1`) and leaves the tc1 and tc2 of the kit's `resbody` model behind. The source takes tc1, tc2 and dtemp as instance parameters, so `scripts/poly_body.py` writes an `alter` of each for every body, with dtemp = 2 K because ngspice measures the TC from its TNOM of 27 C while the kit's is 25 C. With the TC back on all 128 bodies, `signoff sim signoff/iq_vref.toml tc --corner tt --samples 0` at commit 1bcc211 (schematic leaves) reads 49.02 ppm/C, the figure measured before the benches carried the TC. At 27 C the TC moves Vref by only 0.08 mV (0.60170 V against 0.60163 V from the `vref` bench), because the kit's TC is referred to 25 C.

The amplifier's degeneration resistors are `res_high_po`, which the kit builds from plain resistors with a model (`rbody_model`, tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 C, and a head with no TC). ngspice keeps that TC: a lone w = 1, l = 200 `res_high_po` at tt reads 63490, 65280 and 68403 Ohm at -40, 25 and 105 C, within 0.0001% of the kit's formula. `tests/test_poly_body.py` runs that check in CI beside the one for `res_xhigh_po`. The heads of `res_xhigh_po` (`reshead`, tc1 = -4.3e-4, tc2 = -1.3e-5) are plain resistors too and keep theirs.
