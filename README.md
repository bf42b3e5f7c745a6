# iridium-quiet

iridium-quiet is a low-noise 0.600 V reference macro in SKY130 for the PLL and CDR regulators of an optical-link transceiver. It runs from 1.62 to 1.98 V over -40 to 105 C. The core is a current-mode sub-1 V bandgap. A PTAT current (the delta-VEB of a 1:16 PNP pair across R1) and a CTAT current (VEB across R2 and R2') are summed at the two amplifier inputs, so both mirror drains rest at VEB1. A third mirror branch copies the sum into the trimmed string R3, and an RC filter smooths the tap before it reaches the regulators. A switch across the filter resistor carries the tap straight to VREF while the core starts, so the output settles within 75 us of power-up (73.7 us at worst in the CI run of the Results section).

    Vref = (R3/R2) (VEB + (R2/R1) (kT/q) ln 16)

The matched core is drawn: `iq_core` (the PNP array and R1, R2, R2'), `iq_mirror` and `iq_pair` are laid out by `layout/draw.py`, and every row of `signoff/iq_vref.toml` simulates their extraction, with the other leaves (`iq_startup`, `iq_trim`, `iq_filter`, `iq_settle`) and the parent cells on the schematic. Every bench puts back the temperature coefficient of the kit's `res_xhigh_po` body, which ngspice drops (see Benches). A SystemVerilog real-number model (`model/iq_vref_model.sv`), fitted at each corner from block runs, predicts Vref against temperature, supply and trim code, and picks the trim code of each mismatch sample. The datasheet for a team that integrates the macro is `doc/datasheet.md`.

## Block diagram

```
                         VDD
      +-----------+-------+-------+---------------+
      |           |       |       |               |
 +----------+    M1      M2      M3        +-------------+
 |iq_startup|     |       |       |        |  iq_erramp  |
 |  sense,  |--INJ->V1    V2      D3=TOP   | lvt pair,   |
 | compare, |     |       |       |        | folded 1st  |
 | inject   |<-SU-+ iq_core       |        | stage, PMOS |
 +----------+ 2xQ1, R2 | R1, 32xQ2, R2'    | 2nd stage   |
   |  HOLD        S1 --|-------- S2 ------>| INN   INP   |
   |              |    |                   |             |
   +------------->|----|------------------>| HOLD   OUT  |--+ VG
                                            +-------------+  |
   VG drives the gates of M1, M2, M3 and the amplifier's     |
   bias legs  <----------------------------------------------+

   D3 --> iq_trim (R3 string, 16 taps, 16:1 NMOS tree, TRIM3..0)
            --> TAP --> iq_filter (Rf 0.99 MOhm, Cf 61.2 pF) --> VREF
                          bypass switch across Rf, closed by iq_settle
                          (HOLD in, BYPASS and READY out) until its timer ends
```

The amplifier senses S1 and S2, taps at 13/15 of R2 and R2', and drives VG so that VG rises when V2 rises above V1. The start-up compares SU, a tap of R2 at 8/15, with the same tap of a string carrying a quarter of the mirror current. It injects into V1 and holds the amplifier's second stage off until the current passes a fixed share of its final value, about 78% by hand calculation.

## Results

The table gives each row of `signoff/iq_vref.toml` at each locked corner, with `iq_core`, `iq_mirror` and `iq_pair` extracted and the kit's resistor TC put back on every body, and with the worst figure where a row has several conditions or samples. The figures come from the `signoff run signoff/iq_vref.toml` of the clean-clone CI run at commit 4dec0f7. The margin is the worst figure's distance to the limit, in percent of the limit. Signoff labels every row "on the schematic" in its own log, because four leaves have no layout, but the figures do simulate the three drawn leaves from their extraction.

| Row | Limit | tt | slow_cold | fast_hot | Margin | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 0.585 and at most 0.615 V | 0.5999 | n/a | n/a | 2.4% | met |
| vref | at least 0.585 and at most 0.615 V | 0.5999 | 0.5994 | 0.6005 | 2.4% | met |
| tc | at most 60 ppm/C | 11.45 | 12.16 | 14.74 | 75.4% | met |
| line | at most 1.5 mV | 0.1141 | 0.1484 | 0.1268 | 90.1% | met |
| psrr | at least 45 dB | 54.77 | 53.57 | 54.55 | 19.0% | met |
| noise | at most 60 uVrms | 17.65 | 13.82 | 22.42 | 62.6% | met |
| iq | at most 40 uA | 33.38 | n/a | n/a | 16.5% | met |
| startup | at most 500 us | 55.39 | 73.68 | 42.36 | 85.3% | met |
| loop_pm | at least 50 deg | 64.73 | 56.9 | 70.75 | 13.8% | met |
| filter_tau | at most 100 us | 60.39 | 92.12 | 38.07 | 7.9% | met |
| trim_down | at least 7 % | 8.688 | 8.608 | 8.699 | 23.0% | met |
| trim_up | at least 7 % | 7.607 | 7.599 | 7.612 | 8.6% | met |
| trim_step_max | at most 1.25 % | 1.087 | 1.086 | 1.087 | 13.0% | met |
| trim_step_min | at least 0.75 % | 1.081 | 1.01 | 1.087 | 34.7% | met |
| model_agreement | at most 2 mV | 0.02399 | 0.03195 | 0.05606 | 97.2% | met |
| trimmed | at most 4 mV | 3.063 | 3.03 | 3.093 | 22.7% | met |
| spot_noise | at most 300 nV/rtHz | 337.2 | 322.1 | 338.5 | -12.8% | missed, stretch |
| tc_mismatch | at most 100 ppm/C | 25.23 | n/a | n/a | 74.8% | met, stretch |
| startup_cold | at most 425 us | n/a | 73.68 | n/a | 82.7% | met |
| tap_offset | at most 5 uV | 1 | 0 | 1 | 80.0% | met |
| noise_low | at most 30 uVrms | 17.65 | 13.82 | 22.42 | 25.3% | met |
| iq_ceiling | at most 34 uA | 33.38 | n/a | n/a | 1.8% | met |
| tc_restored | at most 20 ppm/C | 11.45 | 12.16 | 14.74 | 26.3% | met |
| startup_mismatch | at most 500 us | n/a | 74.01 | 37.61 | 85.2% | met |
| startup_edges | at least 2 and at most 2 | 2 | 2 | 2 | 0.0% | met |
| startup_edges_mismatch | at least 2 and at most 2 | n/a | 2 | 2 | 0.0% | met |
| startup_fast | at most 100 us | 55.39 | 73.68 | 42.36 | 26.3% | met |
| startup_fast_mismatch | at most 100 us | n/a | 74.01 | 37.61 | 26.0% | met |
| bypass_cover | at least 2 | 3.168 | 2.55 | 4.031 | 27.5% | met |
| bypass_step | at most 200 uV | 12.9 | 9.703 | 17.73 | 91.1% | met |
| bypass_edges | at least 2 and at most 2 | 2 | 2 | 2 | 0.0% | met |
| ready_edges | at least 1 and at most 1 | 1 | 1 | 1 | 0.0% | met |
| bypass_leak | at most 10 pA | n/a | n/a | 3.468 | 65.3% | met |
| hot_offset | at most 20 uV | 2.8 | 3.2 | 2.5 | 84.0% | met |
| settle_static | at most 300 nA | 0.01441 | n/a | n/a | 100.0% | met |
| startup_peak | at most 60 uA | 42.72 | 36.94 | 55.05 | 8.3% | met |
| ladder_trimmed | at most 4 mV | 2.392 | n/a | n/a | 40.2% | met |
| model_27c | at most 0.5 mV | 0.0211 | 0.005044 | 0.03857 | 92.3% | met |

Every row is met and `signoff/pending` is empty. Three rows of the table and the row `loop_ends` below keep less than the 10% margin that the architecture asks, each for a reason given in the design notes. `trim_up` keeps 8.6%, as explained in the note on the upward trim range. `filter_tau` keeps 7.9% (92.1 us at slow_cold and -40 C), because Rf was shortened against a larger Cf for the noise (Output noise, attempt 5, and Filter string after the noise work). `startup_peak` keeps 8.3% (55.1 uA at fast_hot and 105 C), because the stronger first stage and the PNP ratio of 16 drive the release harder (Output noise, Combining the attempts). `iq_ceiling` is a ceiling that the noise work spent up to 33.38 uA of. `startup_edges`, `startup_edges_mismatch`, `bypass_edges` and `ready_edges` count edges, so their only passing value is exactly the limit. `startup_cold` is kept at 425 us as a ceiling from the time when ngspice dropped the resistor TC, and the start-up now takes 73.7 us there because the bypass switch takes most of the output filter out of it. The stretch row `spot_noise` gates nothing and is printed as missed, at 322 to 338 nV/rtHz against 604 to 650 before the noise work. The design notes (Output noise) give the floor and the five recorded attempts, and the best figure is this run's. The stretch row `tc_mismatch` is met (25.2 ppm/C at tt, sample 19). Both planted trim faults were caught in the same run: `trim_select_swapped` by `trim_step_min` and `trim_bottom_unit_length` by `trimmed`.

The project row `loop_ends` of `signoff/iq_loop.toml` holds the phase margin at 1.62 and 1.98 V and at -40 and 105 C, at tt, at ss with high passives and at ff with low passives, which the locked corners reach only in part, with tt at 1.8 V and 27 C and the other two at one supply and temperature end each. In the same CI run it reads 53.95 to 73.46 deg at tt, 56.90 to 76.82 deg at ss with high passives and 50.85 to 70.75 deg at ff with low passives, so it keeps 1.7% (50.85 deg at ff with low passives, -40 C and 1.62 V, with the crossover at 537 kHz). The crossover rises from 297 to 349 kHz at 105 C to 431 to 612 kHz at -40 C, and the margin falls with it (design notes, Loop bench without the load of VG).

The `tc` bench also prints the slope of Vref's least-squares line over its temperatures and the bow about it (the largest distance from that line), which no row judges yet. In the same run the slope is 0.52, -5.51 and 8.44 ppm/C and the bow 0.59, 0.60 and 0.56 mV at tt, slow_cold and fast_hot.

The whole `.ci/run` took 31 min 12 s (1872 s) on a clean clone of commit 4dec0f7 with an empty HOME on 8 cores, of which the six configurations, run side by side, took 1860 s. That is 72 s over the specification's 30 minute aim. Nothing else ran on the machine during that run. `make tt` then took 3 min 17 s of wall time (11 min 47 s of CPU) in the same clone, against 6 min 55 s of CPU in the clean clone of commit 1e1543e, whose whole `.ci/run` took 1012 s, so the same work took about 1.7 times the CPU time on this run's machine.

## Commands

| Job | Command |
|---|---|
| Draw the core, mirror and pair into `build/gds` | `make layout` |
| Redraw the layout pictures in `doc/img` | `make images` |
| The whole circuit at tt, every bench side by side on the machine's cores, printing its figures and rows | `make tt` |
| The TC bench with one element of a corner changed at a time, outside CI, into `build/signoff/spread` | `make spread` |
| Every bench at the crossings, outside CI, into `build/crossings` | `make crossings` |
| The real-number model's testbench in Icarus Verilog | `make model-test` |
| The datasheet plots from a run's bench files, installing matplotlib into `build/plot-venv` | `make plots RUN=build/signoff/iq_vref` |
| The datasheet's characteristics table from a run's figures | `make datasheet RUN=build/signoff/iq_vref` |
| The tests: measurement code, the body TC and body-noise placement, the block-run parsers, the model, and `signoff run` on every configuration in `signoff/` side by side, then `signoff/pending` | `make ci` |

`make ci` is what `.ci/run` calls. The project needs `signoff`, the sign-off command of this workplace, together with ngspice, Magic, Netgen, Icarus Verilog, the klayout Python module and the SKY130 kit under `PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each with its reason.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/iq_vref.toml` | models | the specification's rows and the project's rows on the whole circuit and on the model, with the drawn leaves extracted, and two planted trim faults (swapped select lines, a short unit in the trim string) |
| `signoff/iq_loop.toml` | models | the error loop's phase margin at 1.62 and 1.98 V and at -40 and 105 C, at tt, at ss with high passives and at ff with low passives |
| `signoff/iq_crossings.toml` | models | the start-up and the bypass at ff with high resistors and ss with low resistors, at both supply and temperature ends |
| `signoff/iq_core.toml` | analog | DRC and LVS of `iq_core`, the tap balance on mismatch, and the planted layout fault (a Q2 unit left off the emitter net) |
| `signoff/iq_mirror.toml` | analog | DRC and LVS of `iq_mirror`, and the M3/M1 ratio error on mismatch |
| `signoff/iq_pair.toml` | analog | DRC and LVS of `iq_pair`, and its input offset on mismatch |

## Ports

| Cell | Ports, in order |
|---|---|
| `iq_vref` | VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0 |
| `iq_loop` (parent, inside `iq_vref`) | VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0 OUT VG |
| `iq_startup` | VDD VSS VG SENSE INJ HOLD |
| `iq_core` | V1 V2 S1 S2 SU VSS |
| `iq_erramp` | VDD VSS INP INN OUT BIAS HOLD |
| `iq_pair` | S G1 G2 D1 D2 |
| `iq_mirror` | VDD VG D1 D2 D3 |
| `iq_trim` | VDD VSS TOP OUT B3 B2 B1 B0 |
| `iq_filter` | IN OUT VSS BYPASS |
| `iq_settle` | VDD VSS HOLD BYPASS READY |

Six ports were added to the architecture's list. SU on `iq_core` is the start-up's tap of R2 at 8/15, which `iq_startup` reads on SENSE. INJ is the start-up's injection into V1, and HOLD (high while the start-up holds) drives the amplifier's keeper. BIAS is the gate line of the amplifier's mirror legs, tied to VG inside `iq_loop`, so that the loop bench's cut between OUT and VG lies on every path of the loop. BYPASS high closes the switch across Rf. `iq_settle` holds it high from power-up until its timer has run for about 170 to 320 us after HOLD falls (the `timer` bench at the three corners and both temperature ends, design notes, Fast settle), then opens it until the supply is lost, and raises READY once it has opened. BYPASS and READY stay inside `iq_loop`. TRIM pins are 1.8 V CMOS inputs, TRIM3 is the MSB, and mid code is 1000.

## Benches

Every bench is a plain ngspice deck under `benches/`. `signoff` runs each one at each corner through `benches/bench.py`, which adds the corner's models and the simulated cells, puts back what ngspice drops from the kit's resistor body (below), runs ngspice and then `measure/iqmeasure.py`. Each deck drives VDD from the source through 10 Ohm and 1 nH and drives the TRIM pins through 1 kOhm. VREF is loaded as a regulator loads it, by the gate of an nfet with w = 10 um and l = 1 um and by 1 pF of wiring, with no DC current. Each bench takes its state from a 10 us supply ramp that starts with every node at zero, and `measure/iqmeasure.py` voids the run unless the supply current is above 21 uA and Vref within 30 mV of 0.600 V.

| Bench | Method |
|---|---|
| `vref`, `iq` | transient from the supply ramp |
| `startup` | transient from the supply ramp, with the injection current into V1 and the HOLD, BYPASS and READY nodes, counting their edges, and the peak supply current, the timer against VREF's tracking time and the Vref step when the bypass opens |
| `tc` | one 1.2 ms ramp transient at 27 C reading VREF and the trim tap, then one 0.9 ms transient at each of -40, -10, 10, 55, 85 and 105 C reading the tap, and VREF as well at 105 C; prints the box TC, the slope of the least-squares line and the bow about it |
| `line` | one transient, settled for 1 ms at 1.62 V, then a 2 ms supply ramp to 1.98 V |
| `psrr` | AC at the supply source from the guarded operating point |
| `noise` | `benches/noise.py`, which also places the body noise of every `res_xhigh_po` in the simulated netlist, then runs `.noise` without KLU |
| `loop` | `iq_loop` with OUT and VG joined through the probe of `benches/loop_probe.spice`, so the loop stays closed and both sides keep their loads. One AC run injects a series voltage at that cut and one a shunt current, and the measurement combines the two by Middlebrook's formula into the return ratio |
| `filter` | VREF over the trim tap in the supply's AC run of the whole circuit |
| `ladder` | one transient through all 16 codes, 500 us each |
| `leak` | `iq_filter` alone with both ends at 0.600 V and the bypass open, for the switch's leakage into VREF |
| `timer` | `iq_settle` alone with HOLD falling at 20 us, for the timer length and the static current afterwards |
| `model` | a command bench (`benches/model.py`): block runs of `iq_core`, `iq_mirror`, `iq_erramp`, `iq_trim` and `iq_filter` (`benches/blocks.py`), the model from their parameters, and the `tc` deck on the whole circuit, compared at mid code and 1.8 V from -40 to 105 C |
| `trimmed` | a command bench (`benches/trimmed.py`): the block runs of one mismatch sample at 27 C and 1.8 V, and the model's pick of the 16 codes |

ngspice turns the kit's `res_xhigh_po` body into a behavioural source and drops two things on the way: the body's temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, with rs the corner's sheet resistance) and its thermal noise. `scripts/poly_body.py` is the one place that puts them back. It reads the netlist that signoff simulates, extracted leaves included, and writes an `alter` of tc1, tc2 and dtemp for each body's source at the start of the deck's control section. For the noise bench it also adds a 4kT/R source across each body, with the same TC. Before each run it lists the circuit as ngspice builds it, prints `tc_bodies` against `xhigh_bodies`, and fails when a body is missed, named twice or not in the circuit. `tests/test_poly_body.py` checks a lone resistor against the kit's formula at -40, 25 and 105 C at the typical and high resistor corners, and shows that a missing or doubled TC fails that check. The heads and the amplifier's `res_high_po` are plain resistors in the kit and keep their TC in ngspice. Only `make pnp-noise`, which compares the PNP units' flicker at 27 C, runs without either.

The temperature and line benches use transients, because a DC sweep here can jump into the false states that the kit's `res_xhigh_po` model admits once gmin stepping starts (see `doc/design_notes.md`).

## Model

`model/iq_vref_model.sv` solves the core in real numbers. Q1 (two units) follows VEB1(I) = VEB1(Iref) + n VT ln(I/Iref), and Q2 (thirty-two units) the same law less delta-VEB. The amplifier holds the taps S1 and S2 apart by its offset, the mirror sets I2 = k2 I1 and I3 = k3 I1 with ratios that move with the drain voltages, and Vref at a code is I3 times the resistance from that tap to ground. The solve scans V1 down from the top of its range and bisects the first root it meets, so it lands on the working state and never on the zero-current one. The model also gives the filter pole, the start-up delay and an estimate of the output noise density.

Its parameters come from block runs at the same corner and sample, never from the whole circuit. `benches/blocks.py` runs them on the cells of the simulated netlist, so the drawn leaves enter as extracted.

| Block run | Parameters |
|---|---|
| `iq_core`, V1 and V2 forced | VEB1, n, delta-VEB, R1, R2, R2', tap fractions of S1 and S2, at each temperature of the run |
| `iq_mirror`, VG set for the branch current | k2 and k3 at each supply, and their slopes against the drain voltages |
| `iq_erramp` with the start-up on its output | input offset at the operating VG |
| `iq_trim`, TOP held at the operating voltage | resistance from each of the 16 taps to ground |
| `iq_filter` | Rf and the RC pole |
| `.noise` of `iq_erramp` and `iq_mirror` | input noise density and M3 drain noise current |

The block runs put the kit's body TC back on every `res_xhigh_po` as the benches do, so the resistances they measure carry it. Where the model needs a resistance at a temperature that no block run measured (the filter resistor in the pole, the start-up time and the noise density, and the core and trim resistances between grid temperatures), it carries the measured value along the kit's TC of the heads and the body, weighted by their shares. `model/iq_vref_model.py` compiles the model with Icarus Verilog and reads its report, and `model/tb_iq_vref_model.sv` checks it against the closed-form solution and checks that a missing, short or garbled parameter file stops the run.

## Layout

`layout/draw.py` draws the three matched leaves with klayout.db from the kit's layers, and reads the kit's fixed PNP layout where it lies under `PDK_ROOT`. The GDS goes into `build/gds`, never into the repository, and `make` builds it before sign-off. `layout/snapshot.py` writes the pictures below.

| Cell | Arrangement | Size |
|---|---|---|
| `iq_core` | 9 x 7 PNP array, the two Q1 units on the middle row either side of a centre dummy and the thirty-two Q2 units around them with a common centroid, 29 dummies on the outer ring and at the centre; R2 and R2' interleaved with dummy ends and R1's four shorter units beside them in the same orientation | 270.75 x 57.92 um |
| `iq_mirror` | the eight 5/20 units of each of M1, M2 and M3 in one row of two common-centroid groups, with end dummies | 153.58 x 25.89 um |
| `iq_pair` | the input pair in eight 16/4 fingers a side, ABBA twice, with dummies | 85.08 x 22.83 um |

![iq_core](doc/img/iq_core.png)

![iq_mirror](doc/img/iq_mirror.png)

![iq_pair](doc/img/iq_pair.png)

## Documents

- `doc/datasheet.md` is the user guide for integrating the macro, with its characteristics, trim procedure and plots.
- `doc/design_review.rst` lists every finding of the design reviews with the test or run that covers it.
- `doc/design_notes.md` records each design failure met so far, with its cause and fix, and the crossing results.
