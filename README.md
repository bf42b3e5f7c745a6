# iridium-quiet

iridium-quiet is a low-noise 0.600 V reference macro in SKY130 for the PLL and CDR regulators of an optical-link transceiver. It runs from 1.62 to 1.98 V over -40 to 105 C. The core is a current-mode sub-1 V bandgap. A PTAT current (the delta-VEB of a 1:8 PNP pair across R1) and a CTAT current (VEB across R2 and R2') are summed at the two amplifier inputs, so both mirror drains rest at VEB1. A third mirror branch copies the sum into the trimmed string R3, and an RC filter smooths the tap before it reaches the regulators. A switch across the filter resistor carries the tap straight to VREF while the core starts, so the output settles within 50 us of power-up.

    Vref = (R3/R2) (VEB + (R2/R1) (kT/q) ln 8)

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
 +----------+ 2xQ1, R2 | R1, 16xQ2, R2'    | 2nd stage   |
   |  HOLD        S1 --|-------- S2 ------>| INN   INP   |
   |              |    |                   |             |
   +------------->|----|------------------>| HOLD   OUT  |--+ VG
                                            +-------------+  |
   VG drives the gates of M1, M2, M3 and the amplifier's     |
   bias legs  <----------------------------------------------+

   D3 --> iq_trim (R3 string, 16 taps, 16:1 NMOS tree, TRIM3..0)
            --> TAP --> iq_filter (Rf 1.42 MOhm, Cf 40.8 pF) --> VREF
                          bypass switch across Rf, closed by iq_settle
                          (HOLD in, BYPASS and READY out) until its timer ends
```

The amplifier senses S1 and S2, taps at 0.73 of R2 and R2', and drives VG so that VG rises when V2 rises above V1. The start-up compares SU, a tap of R2 at 8/15, with the same tap of a string carrying a quarter of the mirror current. It injects into V1 and holds the amplifier's second stage off until the current passes a fixed share of its final value, about 78% by hand calculation.

## Results

The table gives each row of `signoff/iq_vref.toml` at each locked corner, on the schematic and with `iq_core`, `iq_mirror` and `iq_pair` extracted, with the worst figure where a row has several conditions or samples. The extracted figures come from the `signoff run signoff/iq_vref.toml` of the clean-clone CI run at commit 9735a2c. The schematic figures come from `signoff sim signoff/iq_vref.toml vref iq tc line psrr noise startup loop filter ladder --corner tt,slow_cold,fast_hot --schematic --samples 0` at the same commit, which runs no mismatch samples and no command benches ("not run"). The margin is the worst extracted figure's distance to the limit, in percent of the limit. Signoff labels every row "on the schematic" in its own log, because three leaves have no layout, but the extracted columns do simulate the three drawn leaves from their extraction.

| Row | Limit | tt sch. | tt ext. | slow_cold sch. | slow_cold ext. | fast_hot sch. | fast_hot ext. | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at least 0.585 and at most 0.615 V | 0.6016 | 0.6016 | n/a | n/a | n/a | n/a | 2.2% | met |
| vref | at least 0.585 and at most 0.615 V | 0.6016 | 0.6016 | 0.6003 | 0.6003 | 0.6033 | 0.6033 | 1.9% | met |
| tc | at most 60 ppm/C | 35.43 | 35.43 | 52.07 | 52.07 | 15.48 | 15.48 | 13.2% | met |
| line | at most 1.5 mV | 0.2372 | 0.2372 | 0.1909 | 0.1913 | 0.2968 | 0.2967 | 80.2% | met |
| psrr | at least 45 dB | 54.07 | 54.05 | 52.42 | 52.4 | 53.4 | 53.38 | 16.5% | met |
| noise | at most 60 uVrms | 31.08 | 31.08 | 23.95 | 23.95 | 41.18 | 41.17 | 31.4% | met |
| iq | at most 40 uA | 31.37 | 31.37 | n/a | n/a | n/a | n/a | 21.6% | met |
| startup | at most 500 us | 305.2 | 305.3 | 394.1 | 394.3 | 231.3 | 231.3 | 21.1% | met |
| loop_pm | at least 50 deg | 86.42 | 85.02 | 86.82 | 84.99 | 85.48 | 84.44 | 68.9% | met |
| filter_tau | at most 100 us | 58.34 | 58.34 | 75.01 | 75.01 | 44.01 | 44.01 | 25.0% | met |
| trim_down | at least 7 % | 8.634 | 8.634 | 8.615 | 8.615 | 8.633 | 8.633 | 23.1% | met |
| trim_up | at least 7 % | 7.558 | 7.558 | 7.556 | 7.556 | 7.554 | 7.554 | 7.9% | met |
| trim_step_max | at most 1.25 % | 1.08 | 1.08 | 1.079 | 1.079 | 1.079 | 1.079 | 13.6% | met |
| trim_step_min | at least 0.75 % | 1.076 | 1.076 | 1.059 | 1.059 | 1.079 | 1.079 | 41.2% | met |
| model_agreement | at most 2 mV | not run | 0.05683 | not run | 0.04034 | not run | 0.1146 | 94.3% | met |
| trimmed | at most 4 mV | not run | 3.229 | not run | 3.214 | not run | 2.669 | 19.3% | met |
| spot_noise | at most 300 nV/rtHz | 597.7 | 597.7 | 531.1 | 531.2 | 675 | 674.8 | -124.9% | missed, stretch |
| tc_mismatch | at most 100 ppm/C | not run | 89.27 | n/a | n/a | n/a | n/a | 10.7% | met, stretch |
| startup_cold | at most 425 us | n/a | n/a | 388.7 | 388.9 | n/a | n/a | 8.5% | met |
| tap_offset | at most 5 uV | 0 | 0 | 1 | 0 | 0 | 0 | 100.0% | met |
| startup_mismatch | at most 500 us | n/a | n/a | not run | 389.1 | not run | 231.4 | 22.2% | met |
| startup_edges | at least 2 and at most 2 | 2 | 2 | 2 | 2 | 2 | 2 | 0.0% | met |
| startup_edges_mismatch | at least 2 and at most 2 | n/a | n/a | not run | 2 | not run | 2 | 0.0% | met |
| startup_peak | at most 60 uA | 36.31 | 37.48 | 34.08 | 34.11 | 46.89 | 50.06 | 16.6% | met |
| ladder_trimmed | at most 4 mV | not run | 2.328 | n/a | n/a | n/a | n/a | 41.8% | met |
| model_27c | at most 0.5 mV | not run | 0.05469 | not run | 0.005681 | not run | 0.08886 | 82.2% | met |

`startup_cold` keeps 8.5% because it is set at 425 us to keep the silicon start-up under 500 us (see the design notes on the resistors' temperature coefficient), and `trim_up` keeps 7.9% for the reason given in the design notes on the upward trim range. `tc` keeps 13.2% at slow_cold, where R2/R1 = 7.62 leaves it to balance the model's silicon estimate at fast_hot (51.5 ppm/C). `startup_edges` counts edges, so its only passing value is exactly 2. The model's rows `model_agreement`, `trimmed` and `model_27c` and the transistors' trim row `ladder_trimmed` are met, and `signoff/pending` is empty. The stretch row `spot_noise` gates nothing and is printed as missed, and the stretch row `tc_mismatch` is met with 10.7% margin (89.3 ppm/C at tt, sample 18). Both planted faults were caught: `trim_select_swapped` by `trim_step_min` at all three corners and `trim_bottom_unit_length` by `trimmed` in 57 of its 60 samples.

The whole `.ci/run` took 18 min 31 s on a clean clone with an empty HOME on 8 cores (112 CPU-minutes), of which the five configurations, run side by side, took 1102 s. The schematic run ran on the same machine at the same time. A second clean-clone `.ci/run` at commit 3879a72, which changed only documents, plots and the datasheet table script since 9735a2c, ended in SIGNOFF PASS on all five configurations in 29 min 35 s (151 CPU-minutes, configurations 1764 s) while `make crossings` ran on the same machine. A third at commit 7477963, which changed only documents since 3879a72, ended in SIGNOFF PASS on all five configurations in 10 min 50 s (configurations 642 s) with nothing else running on the machine; the longer times above came from the runs that shared the cores.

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

Six ports were added to the architecture's list. SU on `iq_core` is the start-up's tap of R2 at 8/15, which `iq_startup` reads on SENSE. INJ is the start-up's injection into V1, and HOLD (high while the start-up holds) drives the amplifier's keeper. BIAS is the gate line of the amplifier's mirror legs, tied to VG at the top, so that the loop bench can open the loop at VG on every path. BYPASS high closes the switch across Rf. `iq_settle` holds it high from power-up until its timer has run for about 170 to 320 us after HOLD falls, then opens it until the supply is lost, and raises READY once it has opened. BYPASS and READY stay inside `iq_loop`. TRIM pins are 1.8 V CMOS inputs, TRIM3 is the MSB, and mid code is 1000.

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
| `loop` | `iq_loop` with the amplifier output apart from VG, the loop opened there for AC, return ratio |
| `filter` | VREF over the trim tap in the supply's AC run of the whole circuit |
| `ladder` | one transient through all 16 codes, 500 us each |
| `leak` | `iq_filter` alone with both ends at 0.600 V and the bypass open, for the switch's leakage into VREF |
| `timer` | `iq_settle` alone with HOLD falling at 20 us, for the timer length and the static current afterwards |
| `model` | a command bench (`benches/model.py`): block runs of `iq_core`, `iq_mirror`, `iq_erramp`, `iq_trim` and `iq_filter` (`benches/blocks.py`), the model from their parameters, and the `tc` deck on the whole circuit, compared at mid code and 1.8 V from -40 to 105 C |
| `trimmed` | a command bench (`benches/trimmed.py`): the block runs of one mismatch sample at 27 C and 1.8 V, and the model's pick of the 16 codes |

ngspice turns the kit's `res_xhigh_po` body into a behavioural source and drops two things on the way: the body's temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, with rs the corner's sheet resistance) and its thermal noise. `scripts/poly_body.py` is the one place that puts them back. It reads the netlist that signoff simulates, extracted leaves included, and writes an `alter` of tc1, tc2 and dtemp for each body's source at the start of the deck's control section. For the noise bench it also adds a 4kT/R source across each body, with the same TC. Before each run it lists the circuit as ngspice builds it, prints `tc_bodies` against `xhigh_bodies`, and fails when a body is missed, named twice or not in the circuit. `tests/test_poly_body.py` checks a lone resistor against the kit's formula at -40, 25 and 105 C at the typical and high resistor corners, and shows that a missing or doubled TC fails that check. The heads and the amplifier's `res_high_po` are plain resistors in the kit and keep their TC in ngspice. Only `make pnp-noise`, which compares the PNP units' flicker at 27 C, runs without either.

The temperature and line benches use transients, because a DC sweep here can jump into the false states that the kit's `res_xhigh_po` model admits once gmin stepping starts (see `doc/design_notes.md`).

## Model

`model/iq_vref_model.sv` solves the core in real numbers. Q1 (two units) follows VEB1(I) = VEB1(Iref) + n VT ln(I/Iref), and Q2 (sixteen units) the same law less delta-VEB. The amplifier holds the taps S1 and S2 apart by its offset, the mirror sets I2 = k2 I1 and I3 = k3 I1 with ratios that move with the drain voltages, and Vref at a code is I3 times the resistance from that tap to ground. The solve scans V1 down from the top of its range and bisects the first root it meets, so it lands on the working state and never on the zero-current one. The model also gives the filter pole, the start-up delay and an estimate of the output noise density.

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
| `iq_core` | 7 x 7 PNP array, the two Q1 units on the middle row and the sixteen Q2 units around them with a common centroid, 31 dummies on the outer ring and the middle cross; R2 and R2' interleaved with dummy ends and R1 beside them in the same orientation | 250.65 x 57.92 um |
| `iq_mirror` | the M1, M2 and M3 units in a common-centroid row with end dummies | 83.98 x 15.89 um |
| `iq_pair` | the input pair split into fingers in a common centroid with dummies | 71.58 x 22.83 um |

![iq_core](doc/img/iq_core.png)

![iq_mirror](doc/img/iq_mirror.png)

![iq_pair](doc/img/iq_pair.png)

## Documents

- `doc/datasheet.md` is the user guide for integrating the macro, with its characteristics, trim procedure and plots.
- `doc/design_review.rst` lists every finding of the design reviews with the test or run that covers it.
- `doc/design_notes.md` records each design failure met so far, with its cause and fix, and the crossing results.
