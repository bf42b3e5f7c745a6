# iridium-quiet

iridium-quiet is a low-noise 0.600 V reference macro in SKY130 for the PLL and CDR regulators of an optical-link transceiver. It runs from 1.62 to 1.98 V over -40 to 105 C. The core is a current-mode sub-1 V bandgap. A PTAT current (the delta-VEB of a 1:8 PNP pair across R1) and a CTAT current (VEB across R2 and R2') are summed at the two amplifier inputs, so both mirror drains rest at VEB1. A third mirror branch copies the sum into the trimmed string R3, and an RC filter smooths the tap before it reaches the regulators.

    Vref = (R3/R2) (VEB + (R2/R1) (kT/q) ln 8)

This release is the first transistor cut, simulated as schematic. No block is drawn yet, and the real-number model and the datasheet are still to come (see `signoff/pending`).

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
 +----------+   Q1, R2 | R1, 8xQ2, R2'     | 2nd stage   |
   |  HOLD        S1 --|-------- S2 ------>| INN   INP   |
   |              |    |                   |             |
   +------------->|----|------------------>| HOLD   OUT  |--+ VG
                                            +-------------+  |
   VG drives the gates of M1, M2, M3 and the amplifier's     |
   bias legs  <----------------------------------------------+

   D3 --> iq_trim (R3 string, 16 taps, 16:1 NMOS tree, TRIM3..0)
            --> TAP --> iq_filter (Rf 1.42 MOhm, Cf 40.8 pF) --> VREF
```

The amplifier senses S1 and S2, taps at 0.73 of R2 and R2', and drives VG so that VG rises when V2 rises above V1. The start-up compares SU, a tap of R2 at 8/15, with the same tap of a string carrying a quarter of the mirror current. It injects into V1 and holds the amplifier's second stage off until the current passes a fixed share of its final value, about 78% by hand calculation.

## Results

Each row's limit from the specification, and its worst figure on the schematic at tt, slow_cold and fast_hot, over the row's temperature and supply points and its mismatch samples. All figures are from the schematic, none from an extracted layout or the model. The table was written by `scripts/results_table.py` from `build/signoff/iq_vref/spec/values.csv` of `signoff run signoff/iq_vref.toml`, run by `.ci/run` on a clean clone of commit a37dadd, which ended in SIGNOFF OPEN with only the two model rows failing. The later clean-clone run of commit 7cf8f88, after the loop bench moved onto `iq_loop`, gave the same spec result (15 of 17 items, the two model rows open). The start-up crossings of `signoff/iq_crossings.toml` passed in the same run (SIGNOFF PASS).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_tt | at least 0.585 and at most 0.615 V | 0.599 | n/a | n/a | met |
| vref | at least 0.585 and at most 0.615 V | 0.599 | 0.5985 | 0.5998 | met |
| tc | at most 60 ppm/C | 24.05 | 36.86 | 12.11 | met |
| line | at most 1.5 mV | 0.5135 | 0.3914 | 0.7528 | met |
| psrr | at least 45 dB | 57.91 | 53.13 | 57.49 | met |
| noise | at most 60 uVrms | 44.26 | 33.42 | 58.99 | met |
| iq | at most 40 uA | 28.25 | n/a | n/a | met |
| startup | at most 500 us | 321.8 | 423.2 | 238.3 | met |
| loop_pm | at least 50 deg | 82.8 | 85.63 | 80.9 | met |
| filter_tau | at most 100 us | 58.25 | 74.97 | 43.92 | met |
| trim_down | at least 7 % | 8.637 | 8.618 | 8.635 | met |
| trim_up | at least 7 % | 7.56 | 7.558 | 7.556 | met |
| trim_step_max | at most 1.25 % | 1.08 | 1.08 | 1.08 | met |
| trim_step_min | at least 0.75 % | 1.077 | 1.06 | 1.079 | met |
| model_agreement | at most 2 mV | no figure | no figure | no figure | pending |
| trimmed | at most 4 mV | no figure | no figure | no figure | pending |
| spot_noise | at most 300 nV/rtHz | 883.1 | 758.6 | 1017 | missed, stretch |
| tc_mismatch | at most 100 ppm/C | 55.58 | n/a | n/a | met, stretch |
| startup_mismatch | at most 500 us | n/a | 424.3 | 232.8 | met |

`n/a` marks a corner that the row does not list. `pending` rows have no bench yet (see `signoff/pending`), and stretch rows gate nothing.

## Commands

| Job | Command |
|---|---|
| The whole circuit at tt, every bench, printing its figures and rows | `make tt` |
| The tests: measurement code, body-noise generator, and `signoff run` on every configuration in `signoff/`, then `signoff/pending` | `make ci` |

`make ci` is what `.ci/run` calls. The project needs `signoff`, the sign-off command of this workplace, together with ngspice and the SKY130 kit under `PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each with its reason.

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
| `iq_filter` | IN OUT VSS |

Six ports were added to the architecture's list. SU on `iq_core` is the start-up's tap of R2 at 8/15, which `iq_startup` reads on SENSE. INJ is the start-up's injection into V1, and HOLD (high while the start-up holds) drives the amplifier's keeper. BIAS is the gate line of the amplifier's mirror legs, tied to VG at the top, so that the loop bench can open the loop at VG on every path. TRIM pins are 1.8 V CMOS inputs, TRIM3 is the MSB, and mid code is 1000.

## Benches

Every bench is a plain ngspice deck under `benches/` that `signoff` runs with the kit's models at each corner. Each one drives VDD from the source through 10 Ohm and 1 nH, drives the TRIM pins through 1 kOhm, and loads VREF with 1 pF and a 100 pA sink. Each takes its state from a 10 us supply ramp, and `measure/iqmeasure.py` voids the run unless the supply current is above 21 uA and Vref within 30 mV of 0.600 V.

| Bench | Method |
|---|---|
| `vref`, `iq` | transient from the supply ramp |
| `startup` | transient from the supply ramp, with the injection current into V1 |
| `tc` | one ramp transient of 1 ms for each of 12 temperatures from -40 to 105 C |
| `line` | one transient, settled for 1 ms at 1.62 V, then a 2 ms supply ramp to 1.98 V |
| `psrr` | AC at the supply source from the guarded operating point |
| `noise` | `.noise` without KLU, with the body noise of every `res_xhigh_po` added from `benches/body_noise.spice` |
| `loop` | `iq_loop` with the amplifier output apart from VG, the loop opened there for AC, return ratio |
| `filter` | AC of `iq_filter` fed by `iq_trim` at mid code |
| `ladder` | one transient through all 16 codes, 500 us each |

`benches/body_noise.spice` is generated by `scripts/body_noise.py` from the cells, because the kit's resistor body has no thermal noise in ngspice. `make test` checks that the committed file is current and that the addition gives 4kTR on a lone resistor.

The temperature and line benches use transients, because a DC sweep here can jump into the false states that the kit's `res_xhigh_po` model admits once gmin stepping starts (see `doc/design_notes.md`).

## Documents

- `doc/design_review.rst` lists every finding of the design review with the test that covers it.
- `doc/design_notes.md` records each design failure met so far, with its cause and fix.
