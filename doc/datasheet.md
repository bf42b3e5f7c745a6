# iq_vref datasheet

`iq_vref` is a low-noise 0.600 V reference macro in SKY130 for the PLL and CDR regulators of an optical-link transceiver. It runs from 1.62 to 1.98 V over -40 to 105 C. The core is a current-mode sub-1 V bandgap. A PTAT current (the delta-VEB of a 1:8 PNP pair across R1) and a CTAT current (VEB across R2 and R2') are summed in two mirror branches. A third branch copies the sum into the trimmed string R3, and an RC filter smooths the selected tap before it reaches VREF.

    Vref = (R3/R2) (VEB + (R2/R1) (kT/q) ln 8)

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

The start-up injects a small current into V1 and holds the amplifier's second stage until the branch current passes a fixed share of its final value. It then releases once and stays idle, so the macro needs no enable or reset pin.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VREF | analog output | 0.600 V after trim, through the 1.42 MOhm filter resistor |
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

The output is the far end of Rf (1.42 MOhm), so VREF has no drive strength. A DC current of 1 nA out of VREF lowers it by about 1.4 mV, so you must not connect a resistive divider, a meter or a leaky ESD structure to it. A larger load capacitance adds to Cf (40.8 pF) and lengthens the filter time constant and the start-up in proportion.

## Trim procedure

Trim the part once on the tester, at 27 C and 1.8 V:

1. Apply code 1000 and power up the macro.
2. Wait at least 1 ms, which covers the start-up at every corner, and measure VREF (Vmeasured) with a high-impedance meter.
3. Compute the code as `code = 8 + round((0.600 - Vmeasured) / step)` with `step = 0.0108 x Vmeasured`, and clamp it to 0..15.
4. Store the code in the fuses or register that drive TRIM3..TRIM0.

The step is the tap spacing of R3 read by the `ladder` bench, about 1.08% of Vref (6.5 mV). The trim range given in the characteristics table is wide enough for every part whose untrimmed Vref meets the Vref row. As an example, Vmeasured = 0.6120 V gives a step of 6.61 mV, (0.600 - 0.612) / 0.00661 = -1.82, and code 8 - 2 = 6 (0110).

After trim, the residual error is at most half a step (about 3.2 mV) plus the mismatch of the R3 taps and the error of your measurement.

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
| Vref before trim, typical corner | 27 C, 1.8 V, tt only | 0.6036 | 0.6036 | 0.6036 | V | at least 0.585 and at most 0.615 V | 1.8% | schematic |
| Vref before trim | 27 C, 1.8 V | 0.6023 | 0.6036 | 0.6053 | V | at least 0.585 and at most 0.615 V | 1.6% | schematic |
| Temperature coefficient, box method | every corner | 12.87 | 25.86 | 41.68 | ppm/C | at most 60 ppm/C | 30.5% | schematic |
| Line regulation, 1.62 to 1.98 V | -40 and 105 C | 0.01529 | 0.2383 | 0.2987 | mV | at most 1.5 mV | 80.1% | schematic |
| PSRR at 10 kHz | every corner | 52.38 | 54.06 | 54.06 | dB | at least 45 dB | 16.4% | schematic |
| Output noise, 1 kHz to 1 MHz | every corner | 24.04 | 31.21 | 41.37 | uVrms | at most 60 uVrms | 31.1% | schematic |
| Supply current | tt only | 31.47 | 31.47 | 31.47 | uA | at most 40 uA | 21.3% | schematic |
| Start-up time to 1% of final Vref | -40 and 105 C | 228.9 | 305.2 | 394.1 | us | at most 500 us | 21.2% | schematic |
| Loop phase margin | every corner | 85.58 | 86.52 | 86.96 | deg | at least 50 deg | 71.2% | schematic |
| Output filter time constant | every corner | 44.01 | 58.34 | 75.01 | us | at most 100 us | 25.0% | schematic |
| Trim range below mid code | every corner | 8.615 | 8.634 | 8.634 | % | at least 7 % | 23.1% | schematic |
| Trim range above mid code | every corner | 7.554 | 7.558 | 7.558 | % | at least 7 % | 7.9% | schematic |
| Largest trim step | every corner | 1.079 | 1.08 | 1.08 | % | at most 1.25 % | 13.6% | schematic |
| Smallest trim step | every corner | 1.059 | 1.076 | 1.079 | % | at least 0.75 % | 41.2% | schematic |
| Model against transistors, -40 to 105 C | every corner |  |  |  | mV | at most 2 mV | open | not run yet |
| Vref error after trim | 27 C, 1.8 V, 20 mismatch samples |  |  |  | mV | at most 4 mV | open | not run yet |
| Noise density at 1 kHz (goal) | every corner | 533 | 600.1 | 678 | nV/rtHz | at most 300 nV/rtHz | -126.0% | schematic |
| Temperature coefficient with mismatch (goal) | 20 mismatch samples, tt only |  |  |  | ppm/C | at most 100 ppm/C | open | not run yet |

Figures come from the schematic run of every bench at tt, slow_cold and fast_hot (`signoff sim signoff/iq_vref.toml ... --schematic`, folder `build/schematic`).
<!-- end characteristics -->

The table is generated by `scripts/datasheet_table.py` from the `values.csv` of a signoff run (`make datasheet RUN=FOLDER RUN_NAME="..."`), and you should not edit it by hand.

The noise figures come from ngspice `.noise` with the thermal noise of every `res_xhigh_po` body added, because the kit's resistor body is noiseless in ngspice. The sources are written by `scripts/body_noise.py` from the netlist that is simulated, extracted leaves included.

ngspice also drops the temperature coefficient of `res_xhigh_po`. The TC and filter time constant rows above are therefore figures as simulated, without it.

## Silicon estimate

The kit gives `res_xhigh_po` a body TC of about -2.5e-3 per K, so the body is about 18% higher at -40 C than at 27 C. The TC cancels in R3/R2 and R2/R1, but it raises the PTAT current faster than T and tilts VEB, and it lengthens the filter time constant at -40 C. The real-number model carries the kit's TC as an option and gives the estimate below.

**Open item:** the figures below come from the model's run with the resistor TC switched on, which has not been made yet. They will be filled in from that run, and no other figure stands in for them.

| Quantity | Model with resistor TC | Source |
|---|---|---|
| Temperature coefficient, -40 to 105 C, mid code | open | model |
| Filter time constant at slow_cold and -40 C | open | model |

## Plots

The plots below come from the schematic run of every bench at tt, slow_cold and fast_hot (`signoff sim signoff/iq_vref.toml ... --schematic`, folder `build/schematic`). They are drawn by `scripts/plots.py` (`make plots RUN=build/schematic RUN_NAME="..."`), and each names its run at the bottom left.

![Vref at the trim tap against temperature](img/vref_temperature.png)

Vref at mid code against temperature, read at the trim tap, which equals VREF at DC under the gate load. Source: schematic.

![Output noise density](img/noise_density.png)

Output noise density at VREF, with the resistor body noise added. The shaded band is the 1 kHz to 1 MHz band of the noise row. Source: schematic.

![PSRR against frequency](img/psrr.png)

Rejection of ripple at the supply source. Source: schematic.

![Start-up](img/startup.png)

VREF and the supply current after a 10 us supply ramp, at both temperature ends of each corner. Source: schematic.

![Vref at the 16 trim codes](img/trim_codes.png)

Vref at each trim code, read at the trim tap. Source: schematic.

The error after trim on the mismatch samples (`trimmed_error.png`) and the model against the transistors over temperature (`model_tc.png`) are drawn by the same script once the model's runs exist.
