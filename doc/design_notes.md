# Design notes

These notes record each design failure met since the first transistor cut was brought up, with its cause and the fix that is now in the cells, and the attempts and analyses behind the later changes. Figures come from `signoff sim signoff/iq_vref.toml BENCH --corner CORNER` runs of the named bench on the schematic, unless a note says otherwise.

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

The benches now simulate the TC. With it the start-up at slow_cold and -40 C read 455.9 us, and the bypass switch of `iq_settle` (see Fast settle) has since brought it to about 46 us. `startup_cold` stays at 425 us as a ceiling.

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

That balance leaned on the model's estimate, which later proved 14 to 19 ppm/C low (see Model with the kit's resistor TC). The benches now simulate the TC, and the core is centred on the restored circuit (see Centring with the resistors' temperature coefficient).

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

## Centring with the resistors' temperature coefficient

The reference is now centred with the kit's body TC of `res_xhigh_po` put back on every body, and its box TC is at most 14.8 ppm/C at tt, slow_cold and fast_hot on the extracted leaves. Q1 is two units and Q2 sixteen, in a 7 x 7 PNP array with a full dummy ring, and R1 is two units of l = 40.97 um (R2/R1 = 8.15). The bottom of the trim string was shortened to 37.95 um to bring Vref at mid code back to 0.601 V. The project row `tc_restored` in `signoff/iq_vref.toml` holds the box TC to 20 ppm/C at every corner.

Unless a figure says otherwise, it comes from a run of the `tc` bench on the extracted leaves with the body TC restored. "Before" is the circuit of commit 1bcc211 and "after" the circuit of commit 04210d0.

### Slope spread by corner element

`benches/spread.toml` has corners that change one element of a locked corner at a time against tt, and `make spread` runs the `tc` bench at each of them and at tt with 1.62 V and 1.98 V. CI does not run it. The corners are listed below.

| Corner | Transistors | Resistors and capacitors | Supply |
|---|---|---|---|
| `tt` | tt | typical | 1.8 V |
| `tt_high_r` | tt | high | 1.8 V |
| `tt_low_r` | tt | low | 1.8 V |
| `ss_typical_r` | ss | typical | 1.8 V |
| `ff_typical_r` | ff | typical | 1.8 V |

The share of an element is its corner's `slope_ppm` (the slope of the least-squares line of Vref over the bench's temperatures) less the slope at tt. The commands were:

    signoff sim benches/spread.toml tc --corner tt,tt_high_r,tt_low_r,ss_typical_r,ff_typical_r --samples 0 -j 2 --out build/spread/corners
    signoff sim benches/spread.toml tc --corner tt --at vdd=1.62,1.98 --samples 0 -j 2 --out build/spread/supply
    signoff sim signoff/iq_vref.toml tc --corner slow_cold,fast_hot --samples 0 -j 2

The "before" column was run at commit 76fabf0, which holds the circuit of 1bcc211 and adds the configuration, and the "after" column is `make spread` at commit 04210d0.

| Element | Slope before (ppm/C) | Share before | Slope after (ppm/C) | Share after |
|---|---|---|---|---|
| none (tt) | 45.78 | | 0.64 | |
| high resistors | 28.14 | -17.64 | -8.62 | -9.26 |
| low resistors | 69.68 | +23.89 | 13.24 | +12.61 |
| ss transistors | 49.61 | +3.83 | 3.73 | +3.09 |
| ff transistors | 42.52 | -3.27 | -1.71 | -2.34 |
| supply 1.62 V | 42.68 | -3.10 | -2.53 | -3.16 |
| supply 1.98 V | 46.74 | +0.96 | 1.61 | +0.98 |
| slow_cold, measured | 28.46 | -17.32 | -9.03 | -9.66 |
| slow_cold, sum of shares | | -16.91 | | -9.33 |
| fast_hot, measured | 67.28 | +21.50 | 11.88 | +11.24 |
| fast_hot, sum of shares | | +21.58 | | +11.25 |

The shares add up to the locked corners within 0.4 ppm/C. Note that the transistor corner pulls the other way from the resistor corner at both locked corners (ss goes with high resistors, ff with low), so it narrows the spread, while the supply share widens it. The spread between slow_cold and fast_hot fell from 38.8 to 20.9 ppm/C.

### Where the shares come from

The causes were taken apart in copies of a run's deck, on the schematic at tt, with the nodes of the core and the amplifier saved at each temperature of the bench. A copied deck must also get the run's own ngspice init file (see the failures below).

#### Resistor corner

The resistor corner moves four things at once: the body value (rs of 2300 or 1700 Ohm/sq against 2000), the body's tc1 (-1.47e-3 - 5e-7 rs, so -2.62e-3 and -2.32e-3 against -2.47e-3), the PNP's saturation current (divided by sw_rdp/197, so it follows rs), and the heads, widths and metal. Each was changed alone in the tt deck of commit 1bcc211.

| Change in the tt deck | Slope (ppm/C) | Against tt |
|---|---|---|
| none | 45.79 | |
| tc1 of the high corner on every body | 51.53 | +5.74 |
| tc1 of the low corner on every body | 40.13 | -5.66 |
| high corner with tc1 kept at tt | 22.83 | -22.96 |
| low corner with tc1 kept at tt | 75.86 | +30.07 |
| rs at 2300 Ohm/sq alone | 11.36 | -34.42 |
| rs at 2300 Ohm/sq and sw_rdp at 228 | 21.97 | -23.81 |

The kit's own tc1 difference is worth +5.7 and -5.7 ppm/C, and it narrows the spread, because the more negative tc1 of high resistors raises the currents faster with temperature while their higher value lowers the slope. The PNP's saturation current follows rs and gives back +10.6 ppm/C of the -34.4 that rs alone costs, so the current level moves VEB by almost nothing at the kit's own corners. These parts belong to the kit and stay.

What remains is a share of the design. Q1 was one unit at about 1.2 to 2.6 uA, and the unit's emitter resistance (re = 219 Ohm) and high-injection knee (ikf = 33 uA, falling by 0.38%/K) add about VT IC/ikf + IC re to its VEB, like a resistor of about 1 kOhm in series at 27 C and 1.6 kOhm at 105 C. The eight Q2 units carry an eighth of that density each, so delta-VEB carries the difference, and the PTAT term passes it to Vref with the gain R3/R1 (3.8). The saved core nodes show it directly as delta-VEB less nf (kT/q) ln 8:

| Corner element (before) | at -40 C (mV) | at 27 C (mV) | at 105 C (mV) |
|---|---|---|---|
| tt | 0.98 | 2.21 | 4.53 |
| high resistors | 0.89 | 2.00 | 4.05 |
| low resistors | 1.10 | 2.50 | 5.18 |

From -40 to 105 C this excess rises by 3.55 mV at tt, which is about 155 ppm/C of upward slope that the old R2/R1 of 7.62 was centred against. The excess is a fixed resistance against R1, which follows the poly corner, so it moves by -0.39 and +0.53 mV with the high and low resistors. Through R3/R1 that is -17 and +23 ppm/C, nearly the whole resistor share. The same excess also makes most of the convex bow that is heavier at the hot end. It is reduced by lowering Q1's current density (below).

#### Transistor corner

The amplifier's systematic offset drifts with temperature. V1 - V2 moves from -0.57 to +0.13 mV between -40 and 105 C at tt (0.70 mV), and 0.66 mV at ss and 0.73 mV at ff. Through R3/R1 that is -30.5 ppm/C at tt, and +1.8 and -1.4 ppm/C of the ss and ff shares. The Early effect of M3 adds its own part. D3 sits at the tap string's top (0.65 V) while D1 and D2 follow VEB1, so VSD3 - VSD1 moves by 0.22 V over temperature. A diagnostic copy of the deck at commit 04210d0, in which an ideal source held M3's drain at V(D1) and copied its current into D3, gave slopes of 4.67, 6.78 and 3.28 ppm/C at tt, ss and ff against 0.64, 3.73 and -1.71. So the Early effect is worth -4.0 ppm/C at tt and +1.0 and -1.0 ppm/C of the ss and ff shares. The rest of the transistor share (about 1 ppm/C either way) includes the PNP's beta, which the kit ties to the transistor corner (sw_nw_rs_mult, bf times 1.22 at ss and 0.85 at ff).

Both design parts of the transistor share narrow the spread, because ss goes with high resistors at slow_cold and ff with low resistors at fast_hot. Removing them would widen the spread by about 5 ppm/C, so they were left in place.

#### Supply

The offset's drift is 0.74 mV at 1.62 V and 0.69 mV at 1.98 V, against 0.70 mV at 1.8 V, which gives -1.7 and +0.4 ppm/C of the -3.1 and +1.0 ppm/C supply shares. The first stage folds up to VDD, so the drain voltages of the fold and second-stage devices follow the supply while the diode loads do not. The remaining -1.4 ppm/C at 1.62 V comes from the mirror's and the tail's drain voltages. The share is 4.1 ppm/C from end to end and is left as it is, because the amplifier is being reworked for its noise and the row is met with 26% margin.

#### Start-up

After release the injection into V1 is 0.9 fA at -40 C and 34 fA at fast_hot and 105 C (`startup` bench, `isu_release_na`), well under a microvolt at Vref. The sense leg is a branch of its own from VG and its comparator reads the SU tap through a gate, so it takes no current from the core. Neither has a measurable share.

### Q1 current density

Q1 is now two units and Q2 sixteen, so the ratio stays 8 and Q1's current density halves. The 7 x 7 array keeps a full ring of dummies. Q2 takes rows 1, 2, 4 and 5 at columns 1, 2, 4 and 5, Q1 sits at row 3, columns 2 and 4, and both have their centroid at the array's centre. The Q2 emitters are joined on met2 along their rows and down columns 1 and 5, and the Q1 emitters on met3 along row 3. VEB1 falls by VT ln 2, and the excess of delta-VEB falls to 0.64, 1.41 and 2.57 mV at -40, 27 and 105 C. With R1 kept at 43.87 um the slope at tt fell from 45.8 to -98.3 ppm/C, and the high-resistor share from -17.6 to -8.2 ppm/C (schematic).

R1 was then centred. On the schematic, R1 units of 40.36 and 39.92 um gave slopes of 22.5 and 38.5 ppm/C at tt, so 1% of R1 moves the slope by about 16 ppm/C, and 40.97 um gave 0.6 ppm/C. A shorter R1 stays inside the R2 block's implants and lanes, so the drawing only changed its length. Vref at 27 C rose to 0.6049 V at tt, and the eight bottom units of the trim string went from 38.22 to 37.95 um (tap 8 from 118.3 to 117.6 kOhm), which brought it back to 0.6010 V. The trim step grew from 1.08% to 1.09% of the mid-code value.

`signoff run signoff/iq_core.toml` passes with the new array: zero DRC errors, an LVS match, `tap_balance` at 0.737 mV at worst (slow_cold, sample 9, against 2.1 mV), and the planted fault, which now leaves fifteen Q2 units on E2, is caught by LVS.

### Attempts

| Attempt | Change | tt (ppm/C) | slow_cold (ppm/C) | fast_hot (ppm/C) | Run |
|---|---|---|---|---|---|
| 0 | commit 1bcc211 as it was | 49.02 | 31.50 | 70.52 | extracted, commit 76fabf0 |
| 1 | Q1 two units, Q2 sixteen, R1 40.97 um, trim bottom 37.95 um | 9.59 | 13.18 | 14.74 | extracted, commit 04210d0 |

Attempt 1 came from `signoff sim signoff/iq_vref.toml tc --corner tt,slow_cold,fast_hot --samples 0 -j 2`. Its slopes are 0.64, -9.03 and 11.88 ppm/C, and its bows 0.50, 0.54 and 0.43 mV. The worst corner is fast_hot with 26% margin on the 20 ppm/C row. At fast_hot the saved waveforms of the 27 C and 105 C transients show HOLD with two edges, VG within 0.1 mV of its final value 50 to 64 us after the ramp and never turning back after 200 us, and VREF, the tap, V1 and V2 moving by under 20 nV over the last 200 us.

### Other rows

Every row was run on the extracted leaves with the TC restored at commit 04210d0, with `signoff sim signoff/iq_vref.toml vref iq line psrr noise loop filter ladder --corner tt,slow_cold,fast_hot --samples 0 -j 2`. The "before" figures of noise and start-up come from the same command at commit 1bcc211.

| Row | Limit | tt | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| vref (V) | 0.585 to 0.615 | 0.6010 | 0.6001 | 0.6021 | 12.9 mV of 15 |
| tc (ppm/C) | at most 60 | 9.59 | 13.18 | 14.74 | 75% |
| tc_restored (ppm/C) | at most 20 | 9.59 | 13.18 | 14.74 | 26% |
| tap_offset (uV) | at most 5 | 0 | 1 | 0 | 80% |
| line (mV) | at most 1.5 | 0.20 | 0.26 | 0.25 | 82% |
| psrr (dB) | at least 45 | 53.9 | 52.8 | 53.0 | 17% |
| noise (uVrms) | at most 60 | 31.6 | 23.8 | 43.4 | 28% |
| iq (uA) | at most 40 | 31.7 | | | 21% |
| loop_pm (deg) | at least 50 | 85.9 | 82.8 | 89.4 | 66% |
| filter_tau (us) | at most 100 | 58.0 | 88.5 | 36.6 | 12% |
| trim_down (%) | at least 7 | 8.69 | 8.63 | 8.70 | 23% |
| trim_up (%) | at least 7 | 7.61 | 7.60 | 7.61 | 8.6% |
| trim_step_max (%) | at most 1.25 | 1.087 | 1.086 | 1.088 | 13% |
| trim_step_min (%) | at least 0.75 | 1.083 | 1.034 | 1.087 | 38% |

The stretch row `tc_mismatch` (`signoff sim signoff/iq_vref.toml tc --corner tt --samples 20 -j 2`, commit 04210d0) reads 47.1 ppm/C at worst (sample 10) against its 100 ppm/C goal, with the 20 samples from 9.3 to 47.1 ppm/C, a slope sigma of 22.2 ppm/C and a Vref sigma at 27 C of 7.8 mV. The row `ladder_trimmed` (`signoff sim signoff/iq_vref.toml ladder --corner tt --samples 5 -j 2`) reads 2.48 mV at worst (sample 4) against 4 mV.

The vref row is judged on a window of 15 mV about 0.600 V, and the worst corner keeps 12.9 mV of it. `trim_up` keeps 8.6%, more than the 7.9% of before, for the reason given in the design notes on the upward trim range. The filter's 88.5 us at slow_cold is the restored TC at -40 C and did not move with this change.

The supply current at tt rose from 31.4 to 31.7 uA. The noise rose by 0.5, 0.4 and 1.0 uVrms at tt, slow_cold and fast_hot (31.1, 23.3 and 42.4 uVrms before, with the TC restored) and the density at 1 kHz from 596.8, 551.8 and 639.0 to 604.5, 559.8 and 650.0 nV/rtHz. R2/R1 rose by 7%, so the noise of R1, of the PNPs' delta-VEB and of the amplifier's input reaches Vref with 6% more gain (R3/R1 of 4.06 against 3.82).

The start-up (`signoff sim signoff/iq_vref.toml startup --corner tt,slow_cold,fast_hot --samples 0 -j 2`) moved by under 0.3 us at every corner and both temperature ends, and HOLD keeps exactly two edges. The peak supply current at fast_hot and -40 C rose from 44.1 to 46.4 uA and at 105 C fell from 50.1 to 48.9 uA. The start-up at slow_cold and -40 C read 455.9 us as before, over the 425 us of `startup_cold`, until the bypass switch of the next section took the filter out of the start-up.

### Failures met

#### Copied decks at ss without the run's init file

A copy of a run's `run.sp`, run with `ngspice -b` in a scratch folder, stopped at ss with "Fatal: Pclm = -0.00102272 is not positive" for the amplifier's 0.42/20 keeper device (`xmk3`), although the same deck passed under signoff. At ff the copy ran but read 43.39 ppm/C where the run read 42.51. Signoff runs ngspice with an init file of its own (`ng_nomodcheck`, `ngbehavior=hsa` and others) in the run's `spice` folder. Every copied deck now gets that `.spiceinit` in its folder, and the copies then agree with signoff's runs to 0.01 ppm/C at tt, ss and ff.

#### Copied decks that kept the first header

The first copies of the tt deck were given another corner's header by replacing the file in the copy's folder, but `run.sp` still included the header by the old run's absolute path, so every "corner" read exactly the tt figures. The copies now rewrite the header and cell includes of `run.sp` to their own folder, and a corner copy that reads exactly the tt figures is treated as a setup fault.

## Model with the kit's resistor TC

These notes record the work that made the real-number model follow the circuit with the kit's TC of `res_xhigh_po` put back, the cause of the earlier silicon estimate's error, and the failures met on the way. Unless a note says otherwise, the figures come from runs with `iq_core`, `iq_mirror` and `iq_pair` extracted.

### Earlier estimate against the restored circuit

At commit 1bcc211 the block runs still simulated without the body TC, and the model applied the body TC to every resistor only under its option `+silicon_tc`. `signoff sim signoff/iq_vref.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 2` at that commit compared the plain model with the restored circuit and missed `model_agreement` at every corner (5.59, 5.64 and 5.43 mV at tt, slow_cold and fast_hot), while `model_27c` held (0.023, 0.074 and 0.013 mV). The silicon estimate of the same run gave 31.5, 16.7 and 51.5 ppm/C against 49.0, 31.5 and 70.5 ppm/C on the transistors. At tt it stood 0.33 mV below the circuit at -40 C, within 0.05 mV at 27 C and 1.85 mV below at 105 C.

### Why the earlier estimate was low

The earlier estimate fitted every transistor parameter at the operating point that ngspice found without the TC, and then scaled the resistors. With the TC the branch current is 14 to 16% lower at -40 C and 21 to 25% higher at 105 C than without it (5.07 against 6.24 uA at tt and 105 C), so every parameter that depends on the operating current was taken at the wrong current.

The gap was taken apart with the parameter files of the two runs: the run at 1bcc211 above, and `signoff sim signoff/iq_vref.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 2` at commit 48de5ae, whose block runs carry the TC. The model's own solve (`model_tap` of the block-run script) was run on the earlier estimate's parameters (the old resistances times the body TC), and one group of parameters at a time was then taken from the restored block runs. The steps add up in either order to within 0.01 mV. The table gives each step's change in Vref(105 C) - Vref(-40 C) at mid code, with the change in box TC in parentheses.

| Step | tt | slow_cold | fast_hot |
|---|---|---|---|
| Earlier estimate, end to end | 2.750 mV (31.5 ppm/C) | 1.457 mV (16.7 ppm/C) | 4.503 mV (51.5 ppm/C) |
| Heads keep their own TC instead of the body's, core and trim string | +0.292 mV (+3.3) | +0.271 mV (+3.1) | +0.321 mV (+3.7) |
| PNP law fitted at the restored current (n, VEB1, delta-VEB, and R1 from the same fit) | +3.591 mV (+41.1) | +3.447 mV (+39.6) | +3.809 mV (+43.5) |
| Amplifier offset at the restored operating point | -2.363 mV (-27.1) | -2.373 mV (-27.3) | -2.517 mV (-28.8) |
| Mirror ratios and slopes at the restored operating point | -0.008 mV (-0.1) | -0.002 mV (0.0) | -0.011 mV (-0.1) |
| Tap fractions of R2 and R2' | 0.000 mV | 0.000 mV | 0.000 mV |
| Model now, end to end | 4.261 mV (48.8 ppm/C) | 2.800 mV (32.2 ppm/C) | 6.104 mV (69.8 ppm/C) |
| Transistors, end to end | 4.277 mV (49.0 ppm/C) | 2.742 mV (31.5 ppm/C) | 6.169 mV (70.5 ppm/C) |

The PNP law is the largest share. The model writes VEB1 as VEB1(Iref) + n VT ln(I/Iref) with n fitted 3 mV either side of the operating point. The kit's `pnp_05v5_W0p68L0p68` has IKF = 33 uA at 30 C with TIKF1 = -3.78e-3 per K (23.7 uA at 105 C), RE = 219 Ohm and RB = 316 Ohm, and Q1 runs at 1.1 to 3.4 uA of emitter current over the corners. The local slope is then n = NF (1 + IE/IKF) + IE (RE + RB/(BF + 1))/VT, which grows with the current. At tt and 105 C the fit gave n = 1.149 at 2.38 uA without the TC and 1.175 at 2.92 uA with it, and the formula gives 1.148 and 1.176. Each Q2 unit carries an eighth of Q1's current density, so the excess does not cancel in delta-VEB, and an n taken at one current cannot be carried to another. The R1 of the fit absorbs the rest of the branch's excess, which is why it moved by -0.96% at 105 C and +0.34% at -40 C against the old R1 times the body TC, while the measured R2 moved by under 3 ppm once the heads kept their own TC.

The amplifier's offset works the other way. Its first stage is biased from VG, so its currents follow the core current, and its input offset (INN - INP in the block run) moved from -271.7 to -419.7 uV at tt and -40 C and from -96.9 to +99.0 uV at 105 C, 170 to 200 uV per uA of branch current. Without `iq_startup` on its output the same two operating points gave -239.4 to -379.2 uV and -64.6 to +125.0 uV, so the start-up's standing pull accounts for under 10 uV of the change. With dVref/dVos of -6.8 at tt that is -2.3 mV end to end. The mirror, the tap fractions and the trim string's tap resistance (within 6e-5 of the old value once the heads kept their own TC) contribute under 0.05 mV. The heads alone account for about 3 ppm/C in the model, near the 1.7 ppm/C that the circuit moved when its heads were given the body's TC (design review, T1).

The earlier estimate was therefore low by 14 to 19 ppm/C because the PNP's excess over a pure exponential, which rises with the current that the TC moves, outweighed the amplifier's offset, which moves the other way.

### Block runs with the body TC

Every block run of `benches/blocks.py` now runs through `run_block`. It writes a listing deck of the block's fixture, walks every top instance of the fixture down to the kit's bodies with `poly_body.find_all_bodies`, writes one `alter` of tc1, tc2 and dtemp a body with `poly_body.tc_control` at the start of the control section, and compares the list with ngspice's own listing (`poly_body.survey`, `poly_body.compare_tc`). A body missed or named twice stops the block run. The listing costs about 0.2 s a deck. At commit 48de5ae the runs put the TC on 35 bodies in each `iq_core` deck, 68 in each `iq_trim` deck, 15 in the `iq_erramp` deck (the sense string of `iq_startup` on its output) and 10 in the `iq_filter` deck, and on none in the `iq_mirror` decks. The sheet resistance is read by `poly_body.sheet_resistance`, so the header must set MC_PR_SWITCH to 0 as it does for the benches.

The filter's port list is the constant `FILTER_PORTS` beside the filter fixture in `benches/blocks.py`. A filter with the bypass switch takes `"in out 0 0"`, which ties BYPASS to VSS and leaves the switch open.

### Model with the kit's TC

The option `+silicon_tc` is gone, and the TC is part of every model run. The parameter file is now version 2. It adds the filter's measurement temperature (`filter_temp_c`) and the heads' share of the resistance at 25 C for the core, the trim string and the filter (`head_share`), which the block runs compute from the kit's equations and the simulated netlist (0.338%, 0.491% and 0.096% at tt). The core's and the filter's units are all of one width and nearly one length, so their heads and bodies are summed. The trim string's units are weighted by the power each takes between TOP and VSS.

The model carries a resistance measured at one temperature to another along R(T)/R(25 C) = h (1 + tc1h dT + tc2h dT^2) + (1 - h)(1 + tc1b dT + tc2b dT^2), with the body's tc1b = -1.47e-3 - 5e-7 rs and tc2b = 2.7e-6, the heads' tc1h = -4.3e-4 and tc2h = -1.3e-5, dT = T - 25 C and h the head share. R1, R2, R2', the string's top and the 16 tap resistances are measured at every grid temperature, so at a grid temperature the model uses them as measured, and between two grid temperatures it carries each neighbour to the temperature before blending. Rf is measured at 27 C and carried to the temperature of the pole, the start-up time and the noise density. Cf is Rf's tau over Rf at the measurement temperature, since the kit's MIM capacitor has no TC. `res_high_po` appears only inside the amplifier, whose offset and noise come from its block runs with the TC that ngspice keeps.

The `model` bench prints `tc_model_ppm` beside `tc_circuit_ppm` (the box TC of the same run's transistor taps), and `tau_model_m40c_us` and `startup_model_m40c_us` at -40 C. `model.data` holds the model and the transistors, and the model plot no longer draws a silicon curve.

### Figures

`signoff sim signoff/iq_vref.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 2` at commit 48de5ae:

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| `model_agreement` (vref_err_mv) | 0.060 mV | 0.034 mV | 0.118 mV | at most 2 mV |
| `model_27c` (vref_err_27c_mv) | 0.055 mV | 0.006 mV | 0.089 mV | at most 0.5 mV |
| Box TC, model | 48.8 ppm/C | 32.2 ppm/C | 69.8 ppm/C | |
| Box TC, transistors | 49.0 ppm/C | 31.5 ppm/C | 70.5 ppm/C | at most 60 ppm/C |
| tau at -40 C, model | 74.0 us | 96.0 us | 55.4 us | |
| Start-up at -40 C, model | 350.9 us | 452.2 us | 265.0 us | |

`signoff sim signoff/iq_vref.toml trimmed --corner tt,slow_cold,fast_hot --samples 20 -j 2` at commit 48de5ae gave `trimmed` at most 3.157, 3.222 and 2.759 mV at tt, slow_cold and fast_hot (worst slow_cold, sample 5), against 4 mV. The three-sample runs while iterating gave at most 2.759 mV. `signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 0` at the same commit read 456.2 us at -40 C on the transistors, against the model's 452.2 us.

### Failures met

- The first listing deck of a block run had no analysis and no `quit`, so ngspice ended with "incomplete or empty netlist" and the survey failed. The listing is now followed by `quit 0`, as in the benches' own survey.
- The trim string's head share was first summed over all its units, which counts the heads of each four-unit step four times and gave 0.872% against 0.491% along the string. With it, the heads-only correction of the old trim resistances left the tap at mid code 6e-4 off at -40 C. The share now comes from a nodal solve of the string, and the tap then agrees within 6e-5.
- The testbench's check of tau at -40 C failed by 1.8e-15 s against an absolute tolerance of 1e-15 s, because the parameter file holds ten digits and the carried resistances no longer round exactly. The check is now relative, at 1e-9 of tau.

## Fast settle

A switch across Rf now carries the output while the core starts, so the start-up is set by the core and not by the output filter. `iq_settle` holds the switch closed from power-up until its timer has run for a fixed time after HOLD falls, then opens it for good and raises READY. The start-up to 1% of the final Vref takes 27 to 47 us at every corner and both temperature ends with the kit's resistor TC restored, where it took about 456 us at slow_cold and -40 C before.

Unless a section says otherwise, the figures come from `signoff run signoff/iq_vref.toml -j 2` at commit 72b5365, with `iq_core`, `iq_mirror` and `iq_pair` extracted and the kit's body TC on every `res_xhigh_po`.

### Ports

| Cell | Ports, in order |
|---|---|
| `iq_filter` | IN OUT VSS BYPASS |
| `iq_settle` | VDD VSS HOLD BYPASS READY |

BYPASS high closes the switch. READY rises once the switch has opened and stays high until the supply is lost. Neither pin leaves `iq_loop`, and `iq_vref` keeps its ports.

### Bypass switch

The switch is one `nfet_01v8` of 1/0.15 between TAP and VREF, with its gate on BYPASS. With the gate at VDD it gives about 5.4 kOhm at ss, -40 C and 1.62 V with both ends at 0.6 V, against the tap's share of R3 of about 160 kOhm there. A 0.42/0.15 device gave 29 kOhm in the same lone-device run, because of the narrow-width bin. Open, the switch has its gate at VSS and about -0.6 V of VGS, so its channel is far off and only its drain diode on VREF leaks.

The `leak` bench holds both ends of `iq_filter` at 0.600 V with BYPASS at VSS and reads the current in the source on OUT. It also puts 1 mV across Rf for the open resistance and reads the switch's channel conductance.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| Leakage into VREF (pA) | 0.60 | 0.60 | 3.47 | 10 at fast_hot |
| Rf with the switch open (MOhm) | 1.411 | 1.927 | 1.003 | |
| Rf lowered by the open channel (%) | 5e-14 | 2e-21 | 3.5e-9 | 2 |

The tt and slow_cold leakage is ngspice's gmin on the two junctions. These three columns come from `signoff sim signoff/iq_vref.toml leak --corner tt,slow_cold,fast_hot --samples 0 --schematic` on the working tree before commit c0e635f, with the same switch.

### Timer

The timer charges a 2 pF MIM capacitor (31.5 x 31.5 um) with about 8 nA from a stack of three 0.42/15 PMOS. The stack mirrors a bias leg of one 0.42/1 PMOS diode and one `res_xhigh_po` unit of 0.35 x 400 um, so the bias is (VDD - VSG)/R, 0.13 uA at slow_cold and -40 C and 0.50 uA at fast_hot and 105 C. An NMOS held on by HOLD keeps the capacitor at VSS through the supply ramp and the hold. Once HOLD falls the capacitor charges until a long inverter (0.5/10 and 0.42/10) trips at about 0.7 V. A weak PMOS (0.42/20) then pulls the capacitor to VDD and keeps it there, the bias leg switches off, and the logic drops BYPASS and raises READY. The resistor is `res_xhigh_po` and the capacitor MIM so that the timer follows Rf, R3 and Cf in process and temperature.

After the timer has ended the block draws only leakage: 0.015 nA at tt (`timer` bench, row `settle_static`). While the timer runs it draws 0.14 to 0.55 uA (`idd_running_na`). The `iq` bench reads 31.518 uA at tt, equal to its figure at 1bcc211 with the TC restored (31.518 uA, `signoff sim signoff/iq_vref.toml iq --corner tt --samples 0 --schematic` on a copy of that commit).

#### Sizing

The rule is that the timer covers twice the time that VREF takes, from the release and through the closed switch, to come within 0.1% of the tap at slow_cold, -40 C and high cap. The `startup` bench prints that time as `t_track_us`: the time from HOLD's fall until VREF stays within 0.1% of the tap's final value (the mean of the last 5% of the run). It was measured with the timer capacitor made ten times larger, so that the switch stayed closed for 531 us: 85.28 us after a release at 15.55 us (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 0 --schematic`, on the working tree before commit c0e635f).

The capacitor was then sized for 2.26 times that time, so that the row `bypass_cover` (timer over tracking time, at least 2) keeps its 10% margin. The extracted run gives a timer of 192.77 us and a tracking time of 85.04 us there, 2.27 times.

Note that the 0.1% time is set by the core and not by the filter pole. Through the closed switch VREF differs from the tap only by the switch's drop (about 2 mV while the tap rises at 35 mV/us, microvolts once it has settled), and the tap's share of R3 against Cf is a pole of about 7 us. The core itself settles slowly: the amplifier's sink-bias filter (NBF in `iq_erramp`) starts from 0 V and charges through its four triode NMOS with a time constant of 20 to 30 us. At slow_cold and -40 C NBF rises from 0.45 V at 20 us to 0.695 V by 200 us, and the tap overshoots to 1.42 mV over its final value at 70 us and is within 0.62 mV at 100 us. At slow_cold and 105 C it overshoots by 3.1 mV at 50 us. A shorter tail of NBF would shorten the timer and READY.

#### Spread

The `timer` bench runs `iq_settle` alone with HOLD falling at 20 us (`signoff sim signoff/iq_vref.toml timer --corner tt,slow_cold,fast_hot --at temp=-40,27,105 --samples 0 --schematic` at commit f1df96d). The timer is longest at slow_cold and 105 C and shortest at fast_hot, where it is 11% under its slow_cold and -40 C length.

| Corner | -40 C | 27 C | 105 C |
|---|---|---|---|
| tt | 189.0 us | 221.5 us | 237.6 us |
| slow_cold | 192.7 us | 260.5 us | 323.1 us |
| fast_hot | 179.9 us | 181.6 us | 171.6 us |

In the whole circuit the timer covers 2.27 to 8.31 times the tracking time at the six corner and temperature points. On the 20 mismatch samples the timer spans 169.8 to 231.7 us at slow_cold (cover 1.99 to 2.77) and 154.4 to 199.8 us at fast_hot (cover 3.35 to 4.37). Even at the shortest sample VREF is within 0.1% of the tap when the switch opens, and the start-up time moves by under 1 us.

### Results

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

The other rows are met with the switch in place: noise 31.10, 23.35 and 42.37 uVrms, psrr 54.05, 53.01 and 53.36 dB, loop phase margin 85.1, 81.6 and 88.3 degrees, filter tau 58.04, 88.46 and 36.63 us, line 0.25 mV at most, and Vref 0.6017, 0.6004 and 0.6033 V at tt, slow_cold and fast_hot. The trim range is 8.58% down and 7.55% up at least, with steps of 1.026 to 1.080%. At tt the psrr, noise, loop, filter, vref and iq benches read the same on the schematic as at 1bcc211 with the TC restored, to the printed digits except the filter tau (58.044 against 58.042 us). The operating points of the psrr, noise, loop and filter runs have BYPASS at 28 nV and READY at the supply at tt, and the measure now fails an operating point whose bypass is not open. The `tc` row missed at fast_hot (70.51 ppm/C) at that commit, as it did at 1bcc211 with the TC restored, until the core was centred (previous section).

#### Crossings

`signoff run signoff/iq_crossings.toml -j 2` at commit 72b5365 runs the start-up at ff with high resistors and ss with low resistors, at -40, 10 and 105 C and 1.62 and 1.98 V. The start-up takes 25.7 to 45.2 us, BYPASS has two edges and READY one everywhere, and the step at the opening is 10 to 24 uV. The timer's cover is smallest at ss with low resistors, -40 C and 1.62 V (2.02), where the low resistors shorten the timer and the slow transistors lengthen the core's tail. The row `peak_crossed` fails there at 105 C and 1.62 V with 72.19 uA. The peak is a spike of the core at the release, 25.1 us into the run, and commit 1bcc211 with the TC restored already gives 69.97 uA at that point. With the switch held open or the timer's bias removed in a copy of the run it reads 71.88 and 72.35 uA, so the spike's sampled height moves by about 2 uA with the time steps and not with the new blocks.

### Attempts and failures

#### Timer of the first cut

The first `iq_settle` used two `res_xhigh_po` units of 0.35 x 100 um, a single 0.42/15 charger, a 37 x 37 um capacitor, a 0.5/4 and 0.42/4 sense inverter and a 0.42/1 snap device. At slow_cold the timer ran 54.7 us at -40 C and 79.8 us at 105 C, and the start-up took 46.1 us (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 0 --schematic`, working tree before c0e635f). The timer was far under twice the 85 us tracking time, so it was lengthened.

#### Charger longer than the kit's bins

A single 0.42/45 charger stopped ngspice with "could not find a valid modelname", because the kit's `pfet_01v8` bins end at 20 um of length. The charger is a stack of three 0.42/15 devices.

#### Supply spike when the timer ends

With the charger stack, still with two 100 um resistor units and the 37 x 37 um capacitor, the peak supply current at fast_hot and 105 C rose to 57.4 uA at 136.6 us, the end of the timer. A run with the device currents saved showed the 0.42/1 snap PMOS charging the timer capacitor with 9 uA in one step, on top of the sense inverter's crossover current. The snap device is now 0.42/20 (about 1 uA), the sense inverter and the second stage are 10 um long, and the peak there is 49.6 uA on the schematic, set by the release as before (49.5 uA at 1bcc211 with the TC restored).

#### READY glitch during the supply ramp

At tt and slow_cold, 105 C, READY showed three edges. The saved READY reached 72% of a 0.71 V supply during the ramp: the long second stage had not yet pulled DONE down, so BYPASS lagged and READY followed the supply. An NMOS on DONE, held on by HOLD, now keeps DONE low while the start-up holds, and READY has one edge at every corner.

#### READY against BYPASS in one time step

The bench first compared the 50% crossings of BYPASS and READY and failed at fast_hot and -40 C with READY "before" the switch opened. Both edges fell inside one time step of about 90 ns, so the interpolated crossings said nothing about their order. The measure now fails only when a sample has both above half the supply, and the READY inverter is skewed (0.42/0.5 NMOS, 0.42/4 PMOS) so that it trips at 0.60 to 0.63 V, where the switch has no gate drive left. For the same reason the bench prints the time at which READY rises and not its edge time, which ngspice does not resolve.

#### Bias string in the negative-resistance state

On mismatch sample 8 at slow_cold the timer ended after 42.8 us. A copy of the run with the bias string saved showed its three inner nodes jump in one step at 14.93 us to -619, 955 and 3470 V, with 1.4 mA flowing, into the kit's negative-resistance state of `res_xhigh_po`. The inner nodes between units carry only femtofarads and no transistor. The bias resistor is now one 400 um unit, whose ends sit on transistor nodes, and the 20 samples of the extracted run end their timers at 170 to 232 us.

#### Trim string in the negative-resistance state

With the single bias unit, mismatch sample 5 at slow_cold ended with VREF at -0.82 V. The trim string's nodes jumped at 4.16 us, with the supply at 0.67 V, to near -1 V in one step. The trim string is unchanged, and the same sample started with the four-unit bias string, so the new devices only changed the time steps and with them the Newton path. This is the hazard of the ladder bench's code change, and the fix is the same: the `startup` bench now sets `chgtol=1e-16`, so the step control sees the femtofarad nodes. All 20 samples then start (`signoff sim signoff/iq_vref.toml startup --corner slow_cold --samples 20 --schematic`, working tree before c0e635f), the nominal start-up and timer moved by under 0.3 us, and the extracted run's 40 samples at slow_cold and fast_hot all start.

### Waveforms looked at

- slow_cold, 105 C, first cut: the tap, VREF, VG, V1, V2, S1, S2, the amplifier's NBF, NB, X, FP and CC, the start-up's latch, HOLDW, CA and CMP, the tail and D3, from 0 to 1 ms. The tap's slow tail follows NBF, which charges with a time constant of about 25 us, and X, CC and VG move with it. The start-up's nodes settle within 10 us of the release.
- fast_hot, 105 C, with the 0.42/1 snap device: the supply current and the drain currents of the sense inverter, the snap device, the second stage and the charger, around the end of the timer. The spike came from the snap device.
- slow_cold at -40 and 105 C and fast_hot at 105 C, final cell: HOLD, TIMER, RUN, DONE, BYPASS, READY, PB, NB, the tap, VREF and the supply from 0 to 1 ms. TIMER rises linearly from the release, RUN falls over about 10 us, BYPASS and READY switch once, VREF steps by 12 to 25 uV, and PB floats up towards VDD once the bias leg is off. BYPASS follows the supply only above about 1 V of the ramp, while the core is still dead and the tap under 20 mV.
- slow_cold, samples 8 and 5: the bias string's and the trim string's inner nodes, finely around the jumps.
- slow_cold, -40 C, final cell: the tap, VREF, NBF and VG to 400 us, for the tracking time above.

No node chattered, rang or rested in a false state in the final runs.

The model's filter block run ties BYPASS to VSS, so that it measures Rf and the pole with the switch open, as the circuit has them after start-up.

## Supply-current peak at the start-up release

The row `peak_crossed` is met at every crossing point with a preset of the second stage's sink bias (NBF in `iq_erramp`) while HOLD is high. Three tail-sized PMOS chains (about 0.3 uA) feed a replica of the bias diode (`xmnq`, 16/20, twice the width of `xmnb`), and an NMOS switch (`xmqf`, 0.5/1) ties NBF to it. The sink then has most of its strength before the core nears its operating point, the first stage stays in its linear range through the approach, and the release no longer pulls VG down through the Miller capacitor. After release the chains and the switch are off, and NBF follows NB through the filter.

The replica is twice as wide as `xmnb`, so the preset stays under the final bias of the sink at every corner and supply, although the chains' current rises with the supply. Narrower replicas preset the sink above its final strength and broke the row `startup_peak` at fast_hot, as the attempts below show.

### Cause

The row `peak_crossed` (at most 60 uA) missed at ss with low resistors, 105 C and 1.62 V with 71.7 uA (`signoff sim signoff/iq_crossings.toml startup --corner ss_low_r --samples 0 --at vdd=1.62 --at temp=105`, commit 6c73c6e). A copy of that run's deck with 0.05 us steps and the amplifier's nodes saved gave the waveforms below. The finer steps read 74.5 uA at 25.1 us.

| Time (us) | Supply (uA) | VG (V) | V1 - V2 (mV) | X (V) | NBF (V) | HOLD (V) |
|---|---|---|---|---|---|---|
| 19.9 | 15.4 | 0.467 | 38.6 | 0.822 | 0.295 | 1.62 |
| 22.4 | 21.0 | 0.420 | 43.3 | 1.063 | 0.353 | 1.62 |
| 23.9 | 31.1 | 0.355 | 16.0 | 1.139 | 0.383 | 0.14 |
| 25.0 | 66.8 | 0.157 | -125 | 0.752 | 0.400 | 0 |
| 25.5 | 41.7 | 0.304 | -20 | 0.597 | 0.412 | 0 |
| 28.5 | 45.8 | 0.267 | -40 | 0.672 | 0.454 | 0 |

Through most of the hold X sits near 0.75 V and the second stage is active. As V1 reaches 0.5 V, the core's V1 - V2 grows to about 40 mV, and the amplifier asks for VG to fall faster than the sink can pull it, because NBF is still charging through its filter (0.38 V of about 0.62 V). X rises to 1.14 V and cuts off `xmcs`. When V2 crosses V1 after the release, X has to fall about 0.45 V before `xmcs` conducts again, and with the second stage off that fall reaches VG through the Miller capacitor almost one for one. VG dips to 0.157 V, and the loop rings twice with a period of about 3.5 us.

At ff with high resistors, 105 C and 1.62 V the peak is 37.3 uA in the same probe. X never goes above 0.84 V there, and the release comes at 88% of the final current instead of 72%.

Two probes located the cause. With NBF held at 0.6 V by an ideal source (analysis only), the peak at ss with low resistors fell to 39.4 uA with no ringing. With a switch that tied NBF straight to NB while HOLD was high, the peak read 62.2 uA. The sink then tracked VG with no delay, and that positive path made the final approach steeper, so the current ran to 50 uA before HOLD fell. The preset avoids both, because the replica does not follow VG.

### Attempts

| Attempt | Change | Peak at ss, low R, 105 C, 1.62 V (probe, 0.05 us) |
|---|---|---|
| Probe | NBF tied to NB while HOLD is high (0.42/1 switch) | 62.2 uA |
| Probe | The same switch at 0.42/5 | 58.8 uA |
| Probe | The same switch at 0.42/20 | ngspice stopped at the first time point |
| Probe | Preset from one chain (0.1 uA) | 60.4 uA, NBF still charging at release |
| 1 | Preset from three chains (0.3 uA), replica 0.5/20 | 44.7 uA, no ringing |
| 3 | The same chains, replica 16/20 | 45.8 uA (sign-off deck) |

The 0.42/20 switch stopped on the kit's NaN for a narrow, long nfet. Every long nfet of the preset is 0.5 um wide.

### Results of the attempts

Attempt 1 (commit 89cf752) used a replica of 1/16 of `xmnb` (0.5/20). It passed `signoff run signoff/iq_crossings.toml -j 2` with every row met. The peaks at 1.62 V were 27.3 to 44.4 uA, but at 1.98 V they rose to 38.2 to 58.2 uA (ss with low resistors, 105 C), which leaves 3% of margin. `signoff sim signoff/iq_vref.toml startup --corner tt,slow_cold,fast_hot --samples 0 -j 1` met every row except `startup_peak`, which read 62.04 uA at fast_hot and 105 C against 50.9 uA before the change.

Attempt 2 widened the replica to 1/8 of `xmnb` (1.0/20). The peak at ss with low resistors and 105 C read 44.3 uA at 1.62 V and 57.2 uA at 1.98 V, and `startup_peak` at fast_hot and 105 C read 61.3 uA.

The chains' current grows with the supply, because their gates sit at VSS. With a narrow replica the preset put the sink above its final strength (0.3 uA into 1/16 of the diode is the bias of about 5 uA in `xmnb`, against its final 1 uA), so during the approach the sink pulled VG down harder than at the operating point and the core overshot before the release. Attempt 3 keeps the chains and widens the replica to twice `xmnb` (16/20). The preset then equals about 0.15 uA in `xmnb` at 1.62 V, and it stays under the final 1 uA for as long as the chains give less than 2 uA. That still gives most of the sink's gate voltage in the time the chains need to charge the filter capacitors. Copies of the sign-off start-up decks with only the replica changed gave the peaks below (probe, with the bench's own steps). The row without a replica and the rows for 0.5/20 and 1.0/20 are the figures of commit ec7b00d and of attempts 1 and 2 given above, except 55.3 uA, which is from the probe.

| Replica | ss, low R, 105 C, 1.62 V | ss, low R, 105 C, 1.98 V | fast_hot, 105 C |
|---|---|---|---|
| None (commit ec7b00d) | 71.7 uA | 55.3 uA | 50.9 uA |
| 0.5/20 | 44.7 uA | 58.2 uA | 62.0 uA |
| 1.0/20 | 44.3 uA | 57.2 uA | 61.3 uA |
| 4/20 | 44.1 uA | | 58.4 uA |
| 8/20 | 44.2 uA | 54.0 uA | 54.3 uA |
| 16/20 | 46.0 uA | 52.5 uA | 51.9 uA |
| 32/20 | 49.9 uA | | |

A 0.5/20 switch across the filter while HOLD is high, which lets NBF follow NB about five times faster with no preset (probe), gave 56.9 uA at 1.62 V and 52.1 uA at fast_hot, so the faster filter alone leaves less margin.

The checks of attempt 3 gave the figures below. Every row listed was met.

| Command | Rows | Result |
|---|---|---|
| `signoff sim signoff/iq_crossings.toml startup --corner ss_low_r --samples 0 --at vdd=1.62,1.98 --at temp=105 -j 2` | `peak_crossed` | 45.82 uA at 1.62 V, 51.93 uA at 1.98 V |
| `signoff sim signoff/iq_vref.toml startup --corner fast_hot,tt,slow_cold --samples 0 -j 3` | `startup_peak` | 51.30 uA worst (fast_hot, 105 C) |
| | `startup_fast` | 46.4 us worst (slow_cold, -40 C) |
| | `startup_edges`, `bypass_edges`, `ready_edges` | 2, 2 and 1 at every point |
| | `bypass_cover` | 2.48 least (slow_cold, -40 C) |
| | `bypass_step` | 25.5 uV worst (fast_hot, 105 C) |
| `signoff run signoff/iq_crossings.toml -j 3` | every row | PASS, `peak_crossed` 26.9 to 54.07 uA (worst ss, low R, 10 C, 1.98 V) |
| `signoff sim signoff/iq_vref.toml loop psrr noise line tc iq --corner tt,slow_cold,fast_hot --samples 0 -j 3` | `loop_pm` | 82.8 deg least (slow_cold) |
| | `psrr` | 52.8 dB least (slow_cold) |
| | `noise` | 43.4 uVrms worst (fast_hot) |
| | `line` | 0.263 mV worst (slow_cold, 105 C) |
| | `tc`, `tc_restored` | 14.7 ppm/C worst (fast_hot) |
| | `iq` (tt only) | 31.68 uA at tt |
| `signoff sim signoff/iq_vref.toml startup --corner slow_cold,fast_hot --samples 20 -j 3` | `startup_mismatch`, `startup_fast_mismatch` | 47.0 us worst (slow_cold, sample 6) |
| | `startup_edges_mismatch` | 2 on all 40 samples |

Note that the same `iq` bench read 45.0 uA at fast_hot, which the row does not judge, and that the stretch row `spot_noise` read 560 to 650 nV/rtHz against its 300 nV/rtHz goal. `signoff sim signoff/iq_vref.toml noise iq --corner fast_hot,tt,slow_cold --samples 0 -j 3` on the amplifier of commit ec7b00d gave the same figures (45.0 uA, 560 to 650 nV/rtHz), so neither comes from the preset.

Over the 40 mismatch samples the start-up peak read 26.4 to 30.2 uA at slow_cold and 49.2 to 53.5 uA at fast_hot, and the figure of `bypass_cover` read 2.14 least (slow_cold). That row is judged on the nominal runs only.

## Line bench slowed by a floating bias string

The first clean-clone CI run after the fast-settle and centring work (commit 6c73c6e) stopped the `line` bench at fast_hot and 105 C on its 25-minute ngspice time-out. A copy of the deck ran to 1 ms in 14 s, but from the start of the supply ramp at 1 ms the time step fell from 0.5 us to 16 ns, with many Newton iterations a step. Once `iq_settle`'s timer had ended, its bias leg was off and both ends of its `res_xhigh_po` unit floated at about 1.38 V, held only by leakage and femtofarads, and the ramp moved them. A PMOS driven by RUN now holds PB, and through the unit NB, at VDD once the timer has ended, which also keeps the charger off. The copy then kept its 0.5 us step through the ramp, and `signoff sim signoff/iq_vref.toml line --corner fast_hot --samples 0` read 0.247 and 0.106 mV at -40 and 105 C in 35 s.

## Trim fault patch after the trim change

The same run also reported the planted fault `trim_bottom_unit_length` as an error, because its patch still named the bottom units of the trim string at 38.22 um after they had become 37.95 um. The patch now shortens one unit to 3.795 um, and the clean-clone CI run at commit f2c99ed caught it with `trimmed` on all 60 samples (5.5 to 25.6 mV).

## Output noise

The output noise was brought down in five steps, each recorded below with its figures at every corner: the sense taps moved from 11/15 to 13/15 of R2, the PNP ratio raised from 8 to 16, the amplifier's first stage given more current and larger degeneration, the mirror units lengthened, and Rf shortened against a larger Cf. Together they give 17.65, 13.82 and 22.42 uVrms from 1 kHz to 1 MHz and 337, 322 and 338 nV/rtHz at 1 kHz at tt, slow_cold and fast_hot, against 31.6, 23.8 and 43.4 uVrms and 604, 560 and 650 nV/rtHz before. The project row `noise_low` (at most 30 uVrms at every corner) is met. The stretch row `spot_noise` (at most 300 nV/rtHz) is still missed, by 38.5 nV/rtHz (338.5 nV/rtHz at fast_hot) at its worst corner, and the floor below says why. The supply current at tt is 33.38 uA, under the 34 uA ceiling of the project row `iq_ceiling`, which every attempt kept.

Unless a figure says otherwise, it comes from `signoff sim signoff/iq_vref.toml noise --corner tt,slow_cold,fast_hot --samples 0` on the extracted leaves, with the thermal noise and the TC of every `res_xhigh_po` body put back.

### The split by block

The `noise` bench writes every noise generator of ngspice's `.noise` (`wrdata spectra.data all`), keeps each device's parts (channel, flicker, gate and series-resistance parts of a MOS, the thermal and flicker parts of a resistor, the shot and resistance parts of a PNP) or the device itself where it has none, and sums their power by the instance that holds them: the amplifier's devices (`xamp`, the pair included), the amplifier's `res_high_po` resistors, the mirror, the core's resistors (bodies and heads of R1, R2 and R2'), the PNPs, the filter, and the rest (the trim string, the start-up and the settle timer). It prints the density of each block at 1 kHz as `split_<block>_nv`, writes the spectra of the blocks to `noise_split.data` and a table with each block's flicker part and band noise to `noise_split.md`, and fails unless the blocks' root sum square is within 1% of ngspice's total at every frequency. In every run here it was within 1e-8 %.

The table gives the split at 1 kHz before the noise work (the circuit of commit 1c402ff, run at commit 6de1011, which only adds the split) and after it (the local run of commit 85aa8df below), in nV/rtHz, with the share of the output noise power.

| Block | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| amplifier devices | 343 (32%) | 154 (21%) | 281 (25%) | 132 (17%) | 411 (40%) | 170 (25%) |
| amplifier resistors | 218 (13%) | 103 (9%) | 186 (11%) | 92 (8%) | 266 (17%) | 114 (11%) |
| mirror | 314 (27%) | 192 (32%) | 331 (35%) | 202 (39%) | 285 (19%) | 172 (26%) |
| core resistors (R1, R2, R2') | 271 (20%) | 154 (21%) | 255 (21%) | 143 (20%) | 273 (18%) | 155 (21%) |
| PNPs | 76 (2%) | 58 (3%) | 73 (2%) | 55 (3%) | 76 (1%) | 58 (3%) |
| filter | 142 (6%) | 118 (12%) | 135 (6%) | 110 (12%) | 140 (5%) | 117 (12%) |
| rest | 42 (0%) | 41 (2%) | 39 (0%) | 39 (1%) | 42 (0%) | 42 (2%) |
| output | 604 | 337 | 560 | 322 | 650 | 338 |

Flicker noise makes 74 to 77% of the mirror's share before and 43 to 45% after, a third to a half of the amplifier devices' share and about a quarter of the PNPs', and everything else is thermal noise.

### Floor

With the loop held ideal (S1 = S2), a noise source in the core moves the common mirror current by dI, and VREF by dI R3 through the filter. With re = VT/IE for each PNP, Z1 = re1 || R2 and Z2 = (R1 + re2) || R2', the gains to VREF below the filter's pole are:

| Source | Gain to VREF |
|---|---|
| amplifier input noise e_a | R3 / (a (Z2 - Z1)), with a the sense tap's share of R2 |
| current i1 into V1 (R2, Q1) | R3 Z1 / (Z2 - Z1) |
| current i2 into V2 (R2', Q2) | R3 Z2 / (Z2 - Z1) |
| voltage e in series with R1 | R3 / ((R1 + re2)(1 - Z1/Z2)) |
| thermal noise of the sense divider | that of e_a, with 4kT a (1 - a) R2 at each tap |
| R3's tap share, Rf | 1, with 4kT R3 and 4kT Rf |

`scripts/noise_floor.py` solves the two resistor strings unit by unit with these sources (4kT/R across each unit, 2qIE for each PNP) at the operating points of the noise bench at each corner (schematic, commit 21d3e2f, which has the final core and filter), and adds R3's tap share and Rf through the filter. `python3 scripts/noise_floor.py` gives, at 1 kHz in nV/rtHz:

| Source | tt | slow_cold | fast_hot |
|---|---|---|---|
| R2 and R2' (strings and sense divider) | 134.1 | 128.0 | 131.9 |
| R1 | 75.9 | 72.3 | 74.7 |
| PNPs, shot noise | 48.0 | 45.9 | 47.0 |
| R3, tap share | 41.1 | 39.2 | 40.5 |
| Rf | 119.6 | 113.9 | 117.8 |
| floor | 205.0 | 195.5 | 201.7 |

The model agrees with the bench's split: R1 with R2 and R2' come to 154.1, 147.0 and 151.6 nV/rtHz against the bench's core resistors at 153.7, 143.0 and 155.1, Rf to 119.6, 113.9 and 117.8 against the filter's 117.7, 110.4 and 116.9, and R3 to 41.1, 39.2 and 40.5 against the rest's 41.4, 38.6 and 41.5. The PNPs' shot noise alone gives 48.0, 45.9 and 47.0 against 57.8, 55.0 and 58.3 with their flicker and base resistance. The floor falls as one over the core current for everything but Rf, and every bias in the macro is a mirror leg of VG, so the supply current scales with the core current (33.38 uA at tt today). The table gives the floor at 1 kHz, tt / slow_cold / fast_hot, against the PNP ratio, the sense tap and the core current.

| PNP ratio | Sense tap | Core current x1 | x1.5 | x2 | x4 |
|---|---|---|---|---|---|
| 8 | 11/15 | 305 / 291 / 300 | 259 / 247 / 254 | 232 / 221 / 228 | 185 / 176 / 182 |
| 8 | 13/15 | 238 / 227 / 234 | 206 / 197 / 203 | 188 / 180 / 185 | 158 / 150 / 155 |
| 16 | 11/15 | 253 / 241 / 249 | 218 / 208 / 214 | 198 / 189 / 195 | 164 / 156 / 161 |
| 16 | 13/15 | 205 / 196 / 202 | 181 / 173 / 178 | 168 / 160 / 165 | 146 / 139 / 143 |
| 16 | 15/15 | 161 / 153 / 158 | 148 / 142 / 146 | 142 / 135 / 140 | 131 / 125 / 129 |

With the ratio of 8 and the taps at 11/15 of the first cut, the floor alone is 291 to 305 nV/rtHz at today's current even with the shorter Rf, at the row itself, so the row could not be met there whatever the amplifier and the mirror did. With the taps at 13/15 and the ratio of 16 it is 195 to 205 nV/rtHz. The amplifier and the mirror scale with the current as the floor does, so the whole output at 1 kHz falls as one over the current except Rf's 4kT Rf. Reaching 300 nV/rtHz at every corner would take about 1.32 times today's current, about 44 uA at tt, over the locked 40 uA row. A sense tap at 15/15 (the amplifier on V1 and V2) would remove the divider's noise and cut the amplifier's gain by 13/15, which by the same scaling gives about 288 to 298 nV/rtHz at the three corners at today's current, but at ss, -40 C and 1.62 V the taps then sit at V1 = 0.845 V and leave the amplifier's tail about 0.12 V of source-drain voltage against its 0.17 V saturation voltage.

### Attempts

Each attempt was first measured alone on the sense taps at 13/15 (attempt 1), by its own run, and then all were combined. The figures are the integrated noise in uVrms and the density at 1 kHz in nV/rtHz, tt / slow_cold / fast_hot, and the supply current at tt.

| Attempt | Run (commit) | uVrms | nV/rtHz at 1 kHz | Supply at tt (uA) |
|---|---|---|---|---|
| before | 6de1011 (circuit of 1c402ff) | 31.64 / 23.80 / 43.35 | 604.5 / 559.8 / 650.0 | 31.68 |
| 1, sense taps at 13/15 | 59acc1b | 27.22 / 20.86 / 35.84 | 532.2 / 502.0 / 550.5 | 31.66 |
| 2, PNP ratio of 16, R1 centred, on 1 | 78f796e | 22.98 / 17.92 / 29.68 | 455.0 / 436.5 / 461.6 | 31.65 |
| 3, amplifier, on 1 | cf5649c | 23.61 / 18.80 / 29.69 | 471.6 / 460.9 / 466.3 | 33.36 |
| 4, mirror units of 5/20, on 1 | b669955 | 26.07 / 19.54 / 34.94 | 477.2 / 437.4 / 506.2 | 31.77 |
| 5, Rf seven units, Cf 33 units, on 1 | 9224352 | 25.65 / 19.54 / 33.96 | 520.9 / 486.3 / 542.6 | not run |
| all five, combined and repaired | 85aa8df | 17.65 / 13.82 / 22.42 | 337.2 / 322.1 / 338.5 | 33.38 |

#### Attempt 1: sense taps at 13/15

The amplifier's input noise reaches VREF divided by the tap share a, and the tap divider adds 4kT a (1 - a) R2 of its own, which at 11/15 was most of the core resistors' share. The taps moved two units up the R2 strings, as far as the tail allows: at ss, -40 C and 1.62 V the tail then keeps 0.196 V of source-drain voltage over its 0.171 V saturation voltage, and by hand estimate the input pair's drain-source voltage at fast_hot rises from 0.18 to about 0.26 V. The amplifier's share fell by the ratio of the taps and the core resistors' by 29%. The move shifted the slope of VREF by about +6 ppm/C at every corner, because the amplifier's offset reaches V1 - V2 divided by the tap share, and `tc_restored` read 20.94 ppm/C at fast_hot (12.25 and 9.00 at tt and slow_cold) until R1 was centred again in attempt 2.

#### Attempt 2: PNP ratio of 16

Q2 went from 16 to 32 units, in a 9 x 7 array with a full ring of 28 dummies and a dummy at the centre. Q1 keeps its two units on the middle row either side of the centre, because one unit's emitter resistance and high-injection knee made the resistor corner move the slope (Centring with the resistors' temperature coefficient). Delta-VEB rises from VT ln 8 to VT ln 16, and R1 grows with it at the same PTAT current, now four 27.19 um units (38.5 kOhm, R2/R1 = 6.13) so that the cell keeps its height. The gain of the amplifier and of the taps to VREF is about R3 / (Z2 - Z1), and since R2 shunts both branches Z2 - Z1 grew from about 23.8 to 30.5 kOhm, a factor of 1.28 rather than the 1.33 of ln 16 / ln 8. Alone on attempt 1, the noise power of the amplifier and the core resistors fell to 0.61 or 0.62 of its value at every corner, the PNPs' by 24% and the mirror's by 7 to 8%.

R1 was centred again on the `tc` bench. Its body scaled by exactly ln 16 / ln 8 (four 27.33 um units) gave slopes 8.4 ppm/C low at every corner (tc 14.30, 19.85 and 11.43 ppm/C), because Q1's excess VEB at its current density stays while Q2's halves. 1% of R1 moves the slope by about 16 ppm/C, so the body was shortened by 0.5% to 27.19 um, which gave 11.66, 14.97 and 14.95 ppm/C (slopes -0.89, -9.15 and 7.95 ppm/C) and balances slow_cold against fast_hot. The spread of slope between those corners fell from 21.7 to 17.1 ppm/C, and the bow grew from about 0.48 to 0.62 mV. The untrimmed sigma of VREF at tt fell from 4.90 to 4.03 mV on the 20 samples of the `trimmed` bench, because the amplifier's offset reaches VREF with the same lower gain.

The same larger Z2 - Z1 raises the loop gain, so the crossover rose by about 1.35 times and the phase margin fell by 5 to 10 degrees, and the start-up current peak rose by about 1.2 uA at fast_hot and 105 C. `peak_crossed` read 57.97 uA (ss, low R, 10 C, 1.98 V) against 56.09 uA before. The core grew to 270.75 x 57.92 um (8% more area). `signoff run signoff/iq_core.toml` ends in SIGNOFF PASS, with `tap_balance` at 0.594 mV at worst, and the planted fault `q2_unit_off_emitter`, remade on the new array as the same slip (31 of 32 Q2 units on the emitter net), is caught by LVS.

#### Attempt 3: amplifier current and degeneration

The first stage of `iq_erramp` now runs at 4.5 uA of tail at tt (2.25 uA a side) in place of 3 uA, paid for by a second-stage sink of two units instead of three and a smaller sink-bias leg. The pair is 128/4 a side (eight 16/4 fingers, ABBA twice, 512 um2 a device) for a higher gm/I, the diode loads are lvt 56/5 on 60 kOhm and the fold mirror lvt 7/8 on 93 kOhm. The wider pair lowers its source-gate voltage, so the tail at ss, -40 C and 1.62 V keeps 0.238 V of source-drain voltage against 0.196 V before. Alone on attempt 1, the amplifier's devices fell from 337 to 221 nV/rtHz at fast_hot and 1 kHz and its resistors from 209 to 148 nV/rtHz, and the supply current at tt rose from 31.66 to 33.36 uA. `signoff run signoff/iq_pair.toml` ends in SIGNOFF PASS with `pair_offset` at 1.69 mV at worst against 2.6 mV.

| Step | Change | Result |
|---|---|---|
| 1 | tail 21/10 (5.25 uA), pair 128/4, loads 28/10 on 57 kOhm, fold 7/8 on 93 kOhm, sink bias 2/10 and 4/20, sink of two units | 23.36 / 18.64 / 31.07 uVrms, 34.30 uA at tt, over the ceiling |
| 2 | tail 19/10, loads 56/5 on 60 kOhm | 23.59 / 18.77 / 29.70 uVrms, 33.41 uA, `startup_peak` 65.7 uA at fast_hot and 105 C |
| 3 | Miller capacitor from two 35 x 35 to three 37 x 37 um | `startup_peak` 54.7 uA, tc 24.64 ppm/C at fast_hot |
| 4 | `xmcs` from 36/4 to 144/4 | tc 20.26 ppm/C at fast_hot, `peak_crossed` 66.5 uA (ss, low R, 105 C, 1.62 V) |
| 5 | preset replica `xmnq` from 16/20 to 8/20 | `peak_crossed` 58.6 uA, `startup_peak` 58.0 uA |
| 6 | Miller capacitor four 35 x 35 um | the figures above |

With 28/10 loads the pair kept only 0.132 V of drain-source voltage at fast_hot and 105 C, and the fold side's noise read 1.5 times the diode side's. The 56/5 loads, four times the W/L, lower their VGS to 0.40 V and give the pair 0.215 V. The stronger first stage then slewed VG faster at the start-up release while the injection held V1 above V2, and the supply peak rose to 65.7 uA. A copy of the start-up deck with 0.05 us steps showed VG falling 80 mV under its final value. The Miller capacitor was raised with the first-stage current, which brought the peak back. At the crossings the two-unit sink was too weak during the start-up hold with the 16/20 preset replica: X rose to 1.015 V while the injection held V1 - V2 near 40 mV, and at the release its fall reached VG through the Miller capacitor (VG from 0.342 to 0.193 V, about four cycles of 2 us of ringing in the supply). The replica is now 8/20, twice `xmnb` as before, and with four 35 x 35 um capacitors the ss crossings read 44.7 to 51.5 uA. The first-stage change also raised the slope of VREF by 3 to 5 ppm/C, and six probes at fast_hot traced it to the level of X against FP, which sets the fold's systematic offset: `xmcs` at 144/4 brings the tc figure at fast_hot back to 20.26 ppm/C, under the 20.94 of attempt 1.

#### Attempt 4: mirror units of 5/20

Each mirror branch is now eight 5/20 `pfet_01v8` units (800 um2) in place of four 5/10 units. The W/L of a branch is unchanged, so VG sits where it did, and the branch's drain noise at 1 kHz falls by about a third, because at a fixed current and overdrive the flicker part falls with L. Every device biased from VG follows the new unit for the same current: the amplifier's tail and sink-bias leg at the unit's 20 um length, and the start-up's sense leg as two 5/20 units. The row is 24 units in two common-centroid groups with an end dummy at each side (153.6 x 25.9 um), and `signoff run signoff/iq_mirror.toml` ends in SIGNOFF PASS with `mirror_ratio` at 0.694% at worst against 1.6%. Alone on attempt 1 the mirror's share at 1 kHz fell from 315, 331 and 285 to 209, 221 and 187 nV/rtHz, and the phase margin fell from 82.2 to 74.1 degrees at slow_cold with the larger gate load on VG.

A first try with four 12/20 units a branch was as quiet but was rejected. The kit's `pfet_01v8` is binned in width at 3, 5 and 7 um, and every width above 5 um falls into a bin whose output conductance gives an Early voltage of 40 to 100 V against about 500 V at 5 um. The drain-voltage dependence of I3/I1 then moved the slope of VREF by about -30 ppm/C at every corner, and `tc_restored` read 21.6 and 34.3 ppm/C at tt and slow_cold. You must keep the unit at exactly 5 um and add units rather than widen them. The first draw of the 24-unit row also failed DRC (mcon.2, 0.185 um between contacts in the tap ring), because the cut arrays snapped each cut on its own and a centred origin half a grid step off rounded two neighbours together. `layout/draw.py` now snaps the array origin once; the `iq_core` and `iq_pair` drawings did not change (an XOR against the earlier draw is empty).

Source degeneration with `res_high_po` was screened on single branches only (a 40/20 unit on 20 kOhm cut the branch noise by a further quarter at the same VG). It needs four times the gate area and a resistor row in the layout, and was not built.

#### Attempt 5: Rf against Cf

Rf's 4kT Rf is the largest part of the floor that the core current does not set. Rf went from ten 96 um units (1.42 MOhm) to seven (0.99 MOhm) and Cf from 22 to 33 MIM units (61.2 pF), so the tau at slow_cold and -40 C rose from 88.5 to 92.1 us, under the 100 us of the `filter_tau` row, and the filter's noise at 1 kHz fell from 140 to 117 nV/rtHz at fast_hot. The closed bypass switch now charges the larger Cf through the tap's share of R3, and `startup_fast` at slow_cold and -40 C read 64.1 us against 46.4 us, with `bypass_cover` at 2.86 (runs of the working tree that became commit 9224352). Cf takes 11 more 30 x 30 um units, about 0.011 mm2 of the 0.08 mm2 leaf-area budget.

### Combining the attempts

The five changes merged without a conflict in their cells except the amplifier's tail and sink-bias legs, which both the amplifier and the mirror resized. They take the amplifier's ratios at the mirror's 20 um length: the tail is 38.4/20 and the sink-bias leg 4.8/20. In a single-device run at tt and the same VSG, 38.6/20 carried 4.33 uA against 4.31 uA for 19/10, so the tail was scaled to 38.4 um, and 4.8/20 carried 0.595 uA against 0.596 uA for 2/10. The combination then missed three rows, and each was repaired in the circuit.

- The loop's phase margin at slow_cold fell to 38.7 degrees (`loop` bench), with the crossover at 1.26 MHz. The mirror's gate area on VG, four times the old one, brings the second stage's output pole down to near the crossover, and the higher loop gain of the ratio of 16 moves the crossover up. Rz sets the zero that flattens the first stage's gain, and two 68 um units in place of two 102 um units brought the crossover back to about 680 kHz (380 to 530 kHz over the corners with the six Miller units of the next item). A longer Rz (153 um) left 11 degrees at tt and no settled operating point at slow_cold, and a shorter one (40 um) gave 55 degrees at slow_cold.
- `peak_crossed` in `signoff/iq_crossings.toml` read 67.3 uA at ss with low resistors, 105 C and 1.62 V. A copy of that deck with 20 ns steps showed the release after HOLD had fallen: V2 rose 0.13 V above V1, X fell from 1.085 to 0.69 V in about 1 us, its fall reached VG through the Miller capacitor while the second stage was still nearly off, and VG fell from 0.34 to 0.19 V. That is a loop through Cc's feedthrough, and the shorter Rz had strengthened it (the old Rz gave 64.5 uA). Six Miller units in place of four, and the sink's preset replica `xmnq` at 4/20 (the size of `xmnb`) in place of 8/20, so that the sink has about half its strength during the approach, bring the worst crossing to 53.1 uA and `startup_peak` to 55.0 uA at fast_hot, 105 C. That leaves `startup_peak` 8.3% under its 60 uA budget, less than the 10% kept on other rows, because the stronger first stage and the higher loop gain of the ratio of 16 drive the release harder. The figure is a single spike of about 1 us, and the crossings, which reach the same release with lower resistors, keep 11.6%. Variants at the same point: six units with the 8/20 replica 64.3 uA, eight units 61.5 uA, the 6/20 replica 57.0 uA, the 5/20 replica 54.1 uA. The release at that point now gives one overshoot of the supply current (52.0 uA at 30.5 us, final 46.0 uA) and no ringing.
- With seven 96 um Rf units, the `psrr`, `loop` and `filter` benches at slow_cold stopped on an ngspice error: during dynamic gmin stepping of the operating point a body's equation overflowed (1.4e160 squared, in `xrf06`). The operating point at slow_cold has always needed gmin stepping, and true gmin stepping then completed, but the run prints the error. Ten units of 67.2 um, in a run that also had Rz at 80 um, landed the operating point of the `loop` bench at fast_hot at VREF = -1.49 V, a false state of the string, and one unit of 672 um left the `loop` bench at slow_cold in the dead state. Two units of 336 um and eight of 84 um gave every operating point of the `psrr`, `loop`, `filter`, `noise` and `leak` benches at the three corners, and Rf is eight 84 um units.

The combined circuit at commit 85aa8df, with the rows `noise_low` and `iq_ceiling` of the next commit already in the working tree, run whole with `signoff run signoff/iq_vref.toml` and `signoff run signoff/iq_crossings.toml`, ends in SIGNOFF PASS for both (spec 36 of 36 and 5 of 5, faults 2 of 2). Its rows: box TC 11.45, 12.16 and 14.74 ppm/C, phase margin 85.1 degrees at least (slow_cold), PSRR 53.6 dB at least, line 0.148 mV at most, start-up 73.7 us at most (slow_cold, -40 C, against 46.4 us before, because the bypass switch now charges the larger Cf), `startup_peak` 55.05 uA, `filter_tau` 92.1 us, `bypass_cover` 2.55 at least, `trimmed` 3.09 mV at most, `model_agreement` 0.056 mV at most. The bow of VREF grew to 0.56 to 0.60 mV with the ratio of 16. `signoff run` of `iq_core`, `iq_mirror` and `iq_pair` ends in SIGNOFF PASS for each.

### Filter string after the noise work

The filter row `filter_tau` keeps 7.9% (92.1 us at slow_cold and -40 C in the CI run at commit 1e1543e), under the 10% kept on other binding rows, because Cf grew to 33 units against the shorter Rf. Cf at 31 units gave 86.7 us (13% margin) in `signoff sim signoff/iq_vref.toml filter noise startup loop psrr --corner tt,slow_cold,fast_hot --samples 0`, with 23.2 uVrms at fast_hot and `startup_peak` at 56.6 uA. But in `signoff sim signoff/iq_crossings.toml startup --corner ss_low_r,ff_high_r` the start-up at ss with low resistors, 10 C and 1.62 V ended with VREF at 1062 V: the Rf string's inner nodes, which carry no capacitance of their own, stepped into the kit's negative-resistance state during the transient, as the bias and trim strings did before (Fast settle, Attempts and failures). The 33-unit Cf of the CI run passed every operating point and every start-up at the locked corners, the crossings and the 40 mismatch samples, so it stays. A drawn filter will add wiring to Cf and to the string's inner nodes, so its layout must keep the tau under 100 us at slow_cold and -40 C, and the string should be drawn with fewer, longer units.


## Loop bench without the load of VG

The `loop` bench opened the loop with a 1 GH inductor between OUT and VG and drove VG from the source through 1 F. The source then drove every load on VG, and OUT carried only the amplifier's own output node, without the gates of the 24 mirror units, the amplifier's tail and sink-bias legs, the start-up's sense leg and the VG wire. The bench read 91.68, 85.11 and 93.77 deg at tt, slow_cold and fast_hot in the clean-clone CI run at commit 1e1543e, and every phase margin given earlier in these notes was read with that break.

The bench now keeps OUT and VG joined through a probe (`benches/loop_probe.spice`) and runs AC twice, with a series voltage and then a shunt current injected at the cut, and the measurement combines the two runs by Middlebrook's formula. On a two-stage loop of ideal transconductors with a 6 pF load on its cut (`tests/test_measure.py`), the bench's own probe commands read 57.04 deg against 57.06 deg in closed form, and the same loop with its output unloaded reads 79.73 deg.

In the clean-clone CI run at commit 4dec0f7 the loaded loop reads 64.73, 56.90 and 70.75 deg at tt, slow_cold and fast_hot, and the row `loop_ends` of `signoff/iq_loop.toml` reads 50.85 deg at its worst, at ff with low passives, -40 C and 1.62 V. At -40 C the crossover lies at 431 to 612 kHz, against 297 to 349 kHz at 105 C, and near the crossover the phase falls fast, from -111 deg at 316 kHz to -139 deg at 562 kHz and -195 deg at 1 MHz at slow_cold (crossover 431 kHz). The row is met at every end, so the circuit is unchanged, and `loop_ends` keeps 1.7% of margin.
