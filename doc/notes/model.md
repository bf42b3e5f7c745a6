# Model with the kit's resistor TC

These notes record the work that made the real-number model follow the circuit with the kit's TC of `res_xhigh_po` put back, the cause of the earlier silicon estimate's error, and the failures met on the way. Unless a note says otherwise, the figures come from runs with `iq_core`, `iq_mirror` and `iq_pair` extracted.

## Earlier estimate against the restored circuit

At commit 1bcc211 the block runs still simulated without the body TC, and the model applied the body TC to every resistor only under its option `+silicon_tc`. `signoff sim signoff/iq_vref.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 2` at that commit compared the plain model with the restored circuit and missed `model_agreement` at every corner (5.59, 5.64 and 5.43 mV at tt, slow_cold and fast_hot), while `model_27c` held (0.023, 0.074 and 0.013 mV). The silicon estimate of the same run gave 31.5, 16.7 and 51.5 ppm/C against 49.0, 31.5 and 70.5 ppm/C on the transistors. At tt it stood 0.33 mV below the circuit at -40 C, within 0.05 mV at 27 C and 1.85 mV below at 105 C.

## Why the earlier estimate was low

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

## Block runs with the body TC

Every block run of `benches/blocks.py` now runs through `run_block`. It writes a listing deck of the block's fixture, walks every top instance of the fixture down to the kit's bodies with `poly_body.find_all_bodies`, writes one `alter` of tc1, tc2 and dtemp a body with `poly_body.tc_control` at the start of the control section, and compares the list with ngspice's own listing (`poly_body.survey`, `poly_body.compare_tc`). A body missed or named twice stops the block run. The listing costs about 0.2 s a deck. At commit 48de5ae the runs put the TC on 35 bodies in each `iq_core` deck, 68 in each `iq_trim` deck, 15 in the `iq_erramp` deck (the sense string of `iq_startup` on its output) and 10 in the `iq_filter` deck, and on none in the `iq_mirror` decks. The sheet resistance is read by `poly_body.sheet_resistance`, so the header must set MC_PR_SWITCH to 0 as it does for the benches.

The filter's port list is the constant `FILTER_PORTS` beside the filter fixture in `benches/blocks.py`. A filter with the bypass switch takes `"in out 0 0"`, which ties BYPASS to VSS and leaves the switch open.

## Model with the kit's TC

The option `+silicon_tc` is gone, and the TC is part of every model run. The parameter file is now version 2. It adds the filter's measurement temperature (`filter_temp_c`) and the heads' share of the resistance at 25 C for the core, the trim string and the filter (`head_share`), which the block runs compute from the kit's equations and the simulated netlist (0.338%, 0.491% and 0.096% at tt). The core's and the filter's units are all of one width and nearly one length, so their heads and bodies are summed. The trim string's units are weighted by the power each takes between TOP and VSS.

The model carries a resistance measured at one temperature to another along R(T)/R(25 C) = h (1 + tc1h dT + tc2h dT^2) + (1 - h)(1 + tc1b dT + tc2b dT^2), with the body's tc1b = -1.47e-3 - 5e-7 rs and tc2b = 2.7e-6, the heads' tc1h = -4.3e-4 and tc2h = -1.3e-5, dT = T - 25 C and h the head share. R1, R2, R2', the string's top and the 16 tap resistances are measured at every grid temperature, so at a grid temperature the model uses them as measured, and between two grid temperatures it carries each neighbour to the temperature before blending. Rf is measured at 27 C and carried to the temperature of the pole, the start-up time and the noise density. Cf is Rf's tau over Rf at the measurement temperature, since the kit's MIM capacitor has no TC. `res_high_po` appears only inside the amplifier, whose offset and noise come from its block runs with the TC that ngspice keeps.

The `model` bench prints `tc_model_ppm` beside `tc_circuit_ppm` (the box TC of the same run's transistor taps), and `tau_model_m40c_us` and `startup_model_m40c_us` at -40 C. `model.data` holds the model and the transistors, and the model plot no longer draws a silicon curve.

## Figures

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

## Failures met

- The first listing deck of a block run had no analysis and no `quit`, so ngspice ended with "incomplete or empty netlist" and the survey failed. The listing is now followed by `quit 0`, as in the benches' own survey.
- The trim string's head share was first summed over all its units, which counts the heads of each four-unit step four times and gave 0.872% against 0.491% along the string. With it, the heads-only correction of the old trim resistances left the tap at mid code 6e-4 off at -40 C. The share now comes from a nodal solve of the string, and the tap then agrees within 6e-5.
- The testbench's check of tau at -40 C failed by 1.8e-15 s against an absolute tolerance of 1e-15 s, because the parameter file holds ten digits and the carried resistances no longer round exactly. The check is now relative, at 1e-9 of tau.
