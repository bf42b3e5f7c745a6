# iq_vref datasheet

`iq_vref` is a low-noise 0.600 V reference macro in SKY130 for the PLL and CDR regulators of an optical-link transceiver. It runs from 1.62 to 1.98 V over -40 to 105 C. The core is a current-mode sub-1 V bandgap. A PTAT current (the delta-VEB of a 1:16 PNP pair across R1) and a CTAT current (VEB across R2 and R2') are summed in two mirror branches. A third branch copies the sum into the trimmed string R3, and an RC filter smooths the selected tap before it reaches VREF.

    Vref = (R3/R2) (VEB + (R2/R1) (kT/q) ln 16)

A 4-bit trim code selects one of 16 taps of R3, so you can take out the process and mismatch error of each part in one test step.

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

The start-up injects a small current into V1 and holds the amplifier's second stage until the branch current passes a fixed share of its final value. It then releases once and stays idle, and it acts again only after the supply has fallen to near 0 V. A slow supply dip below 1.62 V that stays above that level can therefore leave VREF at a false low level at -40 C, which only a power cycle clears. From power-up until a fixed time after the release, `iq_settle` closes a switch across Rf, so VREF follows the tap while the core settles and the output filter takes no part in the start-up. The switch then opens for good, with a step at VREF of at most 18 uV (the `bypass_step` row of the CI run at commit 1e1543e), and the filter is in place for every figure below.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VREF | analog output | 0.600 V after trim, through the 0.99 MOhm filter resistor |
| TRIM3 | digital input | trim code, MSB |
| TRIM2 | digital input | trim code |
| TRIM1 | digital input | trim code |
| TRIM0 | digital input | trim code, LSB |

The TRIM pins are 1.8 V CMOS inputs referred to VDD and VSS. You must drive them to the rails at all times (from fuses or a register on the same supply), because a floating input leaves the tap selection undefined. Mid code is 1000.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Supply source impedance | 10 Ohm and 1 nH in series, or less |
| TRIM driver output resistance | 1 kOhm or less |
| DC load current on VREF | none |

Every figure of this datasheet was simulated with the supply fed through that impedance from a source that ramps from 0 V to VDD in 10 us, and with the TRIM pins driven through 1 kOhm.

## Load on VREF

VREF is meant to drive the input gate of a regulator's error amplifier and nothing else. Every bench loads it with the gate of an `nfet_01v8` of w = 10 um and l = 1 um and 1 pF of wiring, and the characteristics below hold for that load.

The output is the far end of Rf (0.99 MOhm), so VREF has no drive strength. A DC current of 1 nA out of VREF lowers it by about 1 mV, so you must not connect a resistive divider, a meter or a leaky ESD structure to it. A larger load capacitance adds to Cf (61.2 pF) and lengthens the filter time constant and the start-up in proportion.

## Trim procedure

Trim the part once on the tester, at 27 C and 1.8 V:

1. Apply code 1000 and power up the macro.
2. Wait at least 1 ms, which covers the start-up at every corner, and measure VREF (Vmeasured) with a high-impedance meter.
3. Compute the code as `code = 8 + round((0.600 - Vmeasured) / step)` with `step = 0.0108 x Vmeasured`, and clamp it to 0..15.
4. Store the code in the fuses or register that drive TRIM3..TRIM0.

The step is the tap spacing of R3 read by the `ladder` bench, about 1.09% of Vref (6.5 mV). The trim range given in the characteristics table is wide enough for every part whose untrimmed Vref meets the Vref row. As an example, Vmeasured = 0.6120 V gives a step of 6.65 mV, (0.600 - 0.612) / 0.00665 = -1.80, and code 8 - 2 = 6 (0110).

After trim, the residual error is at most half a step (about 3.2 mV) plus the mismatch of the R3 taps and the error of your measurement.

In the clean-clone CI run at commit 1e1543e, the best code left at most 3.09 mV on the 20 mismatch samples of each corner, as the model picks it from each sample's block runs (row `trimmed`, source: model), and at most 2.39 mV on the first five mismatch samples at tt, as the `ladder` bench reads the whole circuit through the 16 codes (row `ladder_trimmed`, source: extraction). The model's Vref at 27 C was within 0.04 mV of the transistors at every corner (row `model_27c`).

## Electrical characteristics

Unless a row says otherwise, each figure is taken at mid code with the load above, at each of the three sign-off corners, and Min, Typ and Max are taken over those corners and the row's conditions. Typ is the figure at the typical corner, or the worst of its figures there where the row has several conditions.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 105 C | low |

The Limit column gives the specification's bound. The Margin column gives the distance of the worst figure to its nearer bound, as a percentage of that bound, and is negative where the row is missed. The Source column says whether the figure comes from the schematic, from the extracted netlist (with `iq_core`, `iq_mirror` and `iq_pair` extracted from their layout) or from the real-number model. Rows marked as goals gate nothing.

<!-- characteristics: generated by scripts/datasheet_table.py -->

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Margin | Source |
|---|---|---|---|---|---|---|---|---|
| Vref before trim, typical corner | 27 C, 1.8 V, tt only | 0.5999 | 0.5999 | 0.5999 | V | at least 0.585 and at most 0.615 V | 2.4% | extraction |
| Vref before trim | 27 C, 1.8 V | 0.5994 | 0.5999 | 0.6005 | V | at least 0.585 and at most 0.615 V | 2.5% | extraction |
| Temperature coefficient, box method | every corner | 11.45 | 11.45 | 14.74 | ppm/C | at most 60 ppm/C | 75.4% | extraction |
| Line regulation, 1.62 to 1.98 V | -40 and 105 C | 0.09498 | 0.1141 | 0.1484 | mV | at most 1.5 mV | 90.1% | extraction |
| PSRR at 10 kHz | every corner | 53.57 | 54.77 | 54.77 | dB | at least 45 dB | 19.0% | extraction |
| Output noise, 1 kHz to 1 MHz | every corner | 13.82 | 17.65 | 22.42 | uVrms | at most 60 uVrms | 62.6% | extraction |
| Supply current | tt only | 33.38 | 33.38 | 33.38 | uA | at most 40 uA | 16.5% | extraction |
| Start-up time to 1% of final Vref | -40 and 105 C | 37.5 | 55.39 | 73.68 | us | at most 500 us | 85.3% | extraction |
| Loop phase margin | every corner | 56.9 | 64.73 | 70.75 | deg | at least 50 deg | 13.8% | extraction |
| Output filter time constant | every corner | 38.07 | 60.39 | 92.12 | us | at most 100 us | 7.9% | extraction |
| Trim range below mid code | every corner | 8.608 | 8.688 | 8.699 | % | at least 7 % | 23.0% | extraction |
| Trim range above mid code | every corner | 7.599 | 7.607 | 7.612 | % | at least 7 % | 8.6% | extraction |
| Largest trim step | every corner | 1.086 | 1.087 | 1.087 | % | at most 1.25 % | 13.0% | extraction |
| Smallest trim step | every corner | 1.01 | 1.081 | 1.087 | % | at least 0.75 % | 34.7% | extraction |
| Model against transistors, -40 to 105 C | every corner | 0.02399 | 0.02399 | 0.05606 | mV | at most 2 mV | 97.2% | model |
| Vref error after trim | 27 C, 1.8 V, 20 mismatch samples | 0.05373 | 3.063 | 3.093 | mV | at most 4 mV | 22.7% | model |
| Noise density at 1 kHz (goal) | every corner | 322.1 | 337.2 | 338.5 | nV/rtHz | at most 300 nV/rtHz | -12.8% | extraction |
| Temperature coefficient with mismatch (goal) | 20 mismatch samples, tt only | 10.88 | 25.23 | 25.23 | ppm/C | at most 100 ppm/C | 74.8% | extraction |

Figures come from the clean-clone CI run at commit 4dec0f7.
<!-- end characteristics -->

The table is generated by `scripts/datasheet_table.py` from the `values.csv` of a signoff run (`make datasheet RUN=FOLDER RUN_NAME="..."`), and you should not edit it by hand.

The loop's phase margin is least at supply and temperature ends that the three corners leave out. At 1.62 and 1.98 V and at -40 and 105 C, at tt, at ss with high passives and at ff with low passives, it is at least 50.85 deg, at ff with low passives, -40 C and 1.62 V (row `loop_ends` of `signoff/iq_loop.toml`, source: extraction, in the same CI run). The `loop` bench keeps the loop closed through a probe between the amplifier output and VG and combines a series voltage and a shunt current injection there, so both sides of the cut keep their loads.

The noise figures come from ngspice `.noise` with the thermal noise of every `res_xhigh_po` body added, because the kit's resistor body is noiseless in ngspice. The sources are written by `scripts/poly_body.py` from the netlist that is simulated, extracted leaves included, and carry the body's temperature coefficient (next section).

## Noise

The output noise at VREF is the sum of the blocks' own noise, carried to VREF by the loop and shaped by the output filter, whose pole lies between 1.7 and 4.2 kHz over the corners. Below the pole the density is nearly flat down to 1 kHz, and below that the flicker noise of the mirror and the amplifier rises. The `noise` bench splits the output noise by block at every corner, and the table gives the density of each block at 1 kHz in the clean-clone CI run at commit 1e1543e, in nV/rtHz. The blocks add in power.

| Block | tt | slow_cold | fast_hot |
|---|---|---|---|
| Amplifier devices | 153.9 | 132.0 | 170.1 |
| Amplifier resistors | 102.9 | 91.8 | 114.2 |
| Mirror | 192.2 | 201.9 | 172.4 |
| Core resistors (R1, R2, R2') | 153.7 | 143.0 | 155.1 |
| PNPs | 57.8 | 55.0 | 58.3 |
| Filter (Rf) | 117.7 | 110.4 | 116.9 |
| Rest (trim string, start-up, timer) | 41.4 | 38.6 | 41.5 |
| Output at 1 kHz | 337.2 | 322.1 | 338.5 |
| Output, 1 kHz to 1 MHz | 17.65 uVrms | 13.82 uVrms | 22.42 uVrms |

The density at 1 kHz misses the specification's goal of 300 nV/rtHz by up to 13%. By the small-signal floor of the design notes (`python3 scripts/noise_floor.py`, at the operating points of commit 21d3e2f), the core's resistors, the PNPs, R3 and Rf alone give 195 to 205 nV/rtHz at 1 kHz at today's current, and the whole output would need about 1.3 times the supply current to reach the goal. The integrated noise meets the specification's 60 uVrms and the project's 30 uVrms at every corner.

## Resistor temperature coefficient

The kit gives the body of `res_xhigh_po` a temperature coefficient of tc1 = -1.47e-3 - 5e-7 rs per K and tc2 = 2.7e-6 per K2 about 25 C, where rs is the sheet resistance of the resistor corner, so the body is about 17% higher at -40 C and 18% lower at 105 C than at 25 C. ngspice builds each body as a behavioural source and drops that coefficient. Every bench of the whole circuit and every block run of the model puts it back. The bodies are listed from the netlist that is simulated, extracted leaves included, each body gets an `alter` of its tc1, tc2 and dtemp at the start of the control section, and the run stops unless the bodies so listed are exactly the bodies that ngspice builds. The heads of `res_xhigh_po` and the `res_high_po` resistors of the amplifier keep the coefficients that ngspice already gives them. Every figure of this datasheet includes it.

The model takes its parameters from block runs at each temperature, so they carry the coefficient where they were measured. Where the model needs a resistance at a temperature that no block run measured, it carries the measured value there along the kit's coefficients, with the heads and the body weighted by their shares of the resistance at 25 C. This applies to the filter resistor, measured at 27 C, in the filter pole, the start-up time and the noise density at other temperatures, and to the core and trim string resistances between the temperatures of the block runs.

| Quantity | tt | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| Temperature coefficient, box method, -40 to 105 C, mid code | 11.42 ppm/C | 11.77 ppm/C | 14.51 ppm/C | at most 60 ppm/C | model |
| | 11.45 ppm/C | 12.16 ppm/C | 14.74 ppm/C | | extraction |
| Model against transistors, -40 to 105 C | 0.024 mV | 0.032 mV | 0.056 mV | at most 2 mV | model |
| Filter pole that the mirror current sees, (Rf + R3 tap) Cf, at -40 C | 79.5 us | 103.2 us | 59.4 us | | model |
| Start-up time to 1% of final Vref, at -40 C | 48.7 us | 60.3 us | 38.9 us | at most 500 us | model |
| | 55.4 us | 73.7 us | 42.4 us | | extraction |

The figures come from the `model` and `startup` benches of the clean-clone CI run at commit 1e1543e, with `iq_core`, `iq_mirror` and `iq_pair` extracted. The model's pole includes the tap's share of R3, so it is longer than the `filter` row, which takes VREF over the trim tap. During start-up the bypass switch shorts Rf, so the model's start-up time uses the tap's share of R3 against Cf instead.

## Plots

The plots below come from the clean-clone CI run at commit 1e1543e (`signoff run signoff/iq_vref.toml`, folder `build/signoff/iq_vref`), with `iq_core`, `iq_mirror` and `iq_pair` extracted. They are drawn by `scripts/plots.py` (`make plots RUN=build/signoff/iq_vref RUN_NAME="..."`), and each names its run at the bottom left.

![Vref at the trim tap against temperature](img/vref_temperature.png)

Vref at mid code against temperature, read at the trim tap, which equals VREF at DC under the gate load. Source: extraction.

![Output noise density](img/noise_density.png)

Output noise density at VREF, with the resistor body noise added. The shaded band is the 1 kHz to 1 MHz band of the noise row. Source: extraction.

![Output noise density by block](img/noise_split.png)

Output noise density at VREF at fast_hot, the corner with the most integrated noise, split by block as in the table above. Source: extraction.

![PSRR against frequency](img/psrr.png)

Rejection of ripple at the supply source. Source: extraction.

![Start-up](img/startup.png)

VREF and the supply current over the first 400 us after a 10 us supply ramp, at both temperature ends of each corner. The spike in the supply current at the release is the core taking up its current, and the small step later is the end of the bypass timer. Source: extraction.

![Vref at the 16 trim codes](img/trim_codes.png)

Vref at each trim code, read at the trim tap. Source: extraction.

![Error after trim on the mismatch samples](img/trimmed_error.png)

For each of the 20 mismatch samples at each corner, the distance from 0.600 V of the model's Vref at the code that the model picks, against that sample's untrimmed Vref in the model. Source: model, fitted from each sample's block runs.

![Model and transistors against temperature](img/model_tc.png)

Vref at mid code and 1.8 V against temperature: the model (lines) and the whole circuit (dots), both with the kit's resistor TC, at each corner. Source: model and extraction.

## Layout

The three matched leaves are drawn by `layout/draw.py`, and the pictures are made from the drawn GDS by `layout/snapshot.py` (`make images`); these were drawn from the GDS of commit 1e1543e, the commit of the CI run above. `iq_startup`, `iq_trim`, `iq_filter` and `iq_settle` have no layout yet.

![iq_core](img/iq_core.png)

`iq_core`, 270.75 x 57.92 um: the 9 x 7 PNP array with the two Q1 units on the middle row either side of a centre dummy, the thirty-two Q2 units around them on a common centroid and dummies on the outer ring and at the centre, and R2 and R2' interleaved with dummy ends, with R1's four shorter units beside them in the same orientation.

![iq_mirror](img/iq_mirror.png)

`iq_mirror`, 153.58 x 25.89 um: the eight 5/20 units of each of M1, M2 and M3 in one row of two common-centroid groups, with end dummies.

![iq_pair](img/iq_pair.png)

`iq_pair`, 85.08 x 22.83 um: the amplifier's input pair in eight 16/4 fingers a side, ABBA twice, with dummies.
