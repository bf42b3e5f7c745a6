# Centring with the resistors' temperature coefficient

The reference is now centred with the kit's body TC of `res_xhigh_po` put back on every body, and its box TC is at most 14.8 ppm/C at tt, slow_cold and fast_hot on the extracted leaves. Q1 is two units and Q2 sixteen, in a 7 x 7 PNP array with a full dummy ring, and R1 is two units of l = 40.97 um (R2/R1 = 8.15). The bottom of the trim string was shortened to 37.95 um to bring Vref at mid code back to 0.601 V. The project row `tc_restored` in `signoff/iq_vref.toml` holds the box TC to 20 ppm/C at every corner.

Unless a figure says otherwise, it comes from a run of the `tc` bench on the extracted leaves with the body TC restored. "Before" is the circuit of commit 1bcc211 and "after" the circuit of commit 04210d0.

## Slope spread by corner element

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

## Where the shares come from

The causes were taken apart in copies of a run's deck, on the schematic at tt, with the nodes of the core and the amplifier saved at each temperature of the bench. A copied deck must also get the run's own ngspice init file (see the failures below).

### Resistor corner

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

### Transistor corner

The amplifier's systematic offset drifts with temperature. V1 - V2 moves from -0.57 to +0.13 mV between -40 and 105 C at tt (0.70 mV), and 0.66 mV at ss and 0.73 mV at ff. Through R3/R1 that is -30.5 ppm/C at tt, and +1.8 and -1.4 ppm/C of the ss and ff shares. The Early effect of M3 adds its own part. D3 sits at the tap string's top (0.65 V) while D1 and D2 follow VEB1, so VSD3 - VSD1 moves by 0.22 V over temperature. A diagnostic copy of the deck at commit 04210d0, in which an ideal source held M3's drain at V(D1) and copied its current into D3, gave slopes of 4.67, 6.78 and 3.28 ppm/C at tt, ss and ff against 0.64, 3.73 and -1.71. So the Early effect is worth -4.0 ppm/C at tt and +1.0 and -1.0 ppm/C of the ss and ff shares. The rest of the transistor share (about 1 ppm/C either way) includes the PNP's beta, which the kit ties to the transistor corner (sw_nw_rs_mult, bf times 1.22 at ss and 0.85 at ff).

Both design parts of the transistor share narrow the spread, because ss goes with high resistors at slow_cold and ff with low resistors at fast_hot. Removing them would widen the spread by about 5 ppm/C, so they were left in place.

### Supply

The offset's drift is 0.74 mV at 1.62 V and 0.69 mV at 1.98 V, against 0.70 mV at 1.8 V, which gives -1.7 and +0.4 ppm/C of the -3.1 and +1.0 ppm/C supply shares. The first stage folds up to VDD, so the drain voltages of the fold and second-stage devices follow the supply while the diode loads do not. The remaining -1.4 ppm/C at 1.62 V comes from the mirror's and the tail's drain voltages. The share is 4.1 ppm/C from end to end and is left as it is, because the amplifier is being reworked for its noise and the row is met with 26% margin.

### Start-up

After release the injection into V1 is 0.9 fA at -40 C and 34 fA at fast_hot and 105 C (`startup` bench, `isu_release_na`), well under a microvolt at Vref. The sense leg is a branch of its own from VG and its comparator reads the SU tap through a gate, so it takes no current from the core. Neither has a measurable share.

## Q1 current density

Q1 is now two units and Q2 sixteen, so the ratio stays 8 and Q1's current density halves. The 7 x 7 array keeps a full ring of dummies. Q2 takes rows 1, 2, 4 and 5 at columns 1, 2, 4 and 5, Q1 sits at row 3, columns 2 and 4, and both have their centroid at the array's centre. The Q2 emitters are joined on met2 along their rows and down columns 1 and 5, and the Q1 emitters on met3 along row 3. VEB1 falls by VT ln 2, and the excess of delta-VEB falls to 0.64, 1.41 and 2.57 mV at -40, 27 and 105 C. With R1 kept at 43.87 um the slope at tt fell from 45.8 to -98.3 ppm/C, and the high-resistor share from -17.6 to -8.2 ppm/C (schematic).

R1 was then centred. On the schematic, R1 units of 40.36 and 39.92 um gave slopes of 22.5 and 38.5 ppm/C at tt, so 1% of R1 moves the slope by about 16 ppm/C, and 40.97 um gave 0.6 ppm/C. A shorter R1 stays inside the R2 block's implants and lanes, so the drawing only changed its length. Vref at 27 C rose to 0.6049 V at tt, and the eight bottom units of the trim string went from 38.22 to 37.95 um (tap 8 from 118.3 to 117.6 kOhm), which brought it back to 0.6010 V. The trim step grew from 1.08% to 1.09% of the mid-code value.

`signoff run signoff/iq_core.toml` passes with the new array: zero DRC errors, an LVS match, `tap_balance` at 0.737 mV at worst (slow_cold, sample 9, against 2.1 mV), and the planted fault, which now leaves fifteen Q2 units on E2, is caught by LVS.

## Attempts

| Attempt | Change | tt (ppm/C) | slow_cold (ppm/C) | fast_hot (ppm/C) | Run |
|---|---|---|---|---|---|
| 0 | commit 1bcc211 as it was | 49.02 | 31.50 | 70.52 | extracted, commit 76fabf0 |
| 1 | Q1 two units, Q2 sixteen, R1 40.97 um, trim bottom 37.95 um | 9.59 | 13.18 | 14.74 | extracted, commit 04210d0 |

Attempt 1 came from `signoff sim signoff/iq_vref.toml tc --corner tt,slow_cold,fast_hot --samples 0 -j 2`. Its slopes are 0.64, -9.03 and 11.88 ppm/C, and its bows 0.50, 0.54 and 0.43 mV. The worst corner is fast_hot with 26% margin on the 20 ppm/C row. At fast_hot the saved waveforms of the 27 C and 105 C transients show HOLD with two edges, VG within 0.1 mV of its final value 50 to 64 us after the ramp and never turning back after 200 us, and VREF, the tap, V1 and V2 moving by under 20 nV over the last 200 us.

## Other rows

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

The start-up (`signoff sim signoff/iq_vref.toml startup --corner tt,slow_cold,fast_hot --samples 0 -j 2`) moved by under 0.3 us at every corner and both temperature ends, and HOLD keeps exactly two edges. The peak supply current at fast_hot and -40 C rose from 44.1 to 46.4 uA and at 105 C fell from 50.1 to 48.9 uA. The start-up at slow_cold and -40 C reads 455.9 us as before, over the 425 us of `startup_cold`, which the fast-settle work addresses.

## Failures met

### Copied decks at ss without the run's init file

A copy of a run's `run.sp`, run with `ngspice -b` in a scratch folder, stopped at ss with "Fatal: Pclm = -0.00102272 is not positive" for the amplifier's 0.42/20 keeper device (`xmk3`), although the same deck passed under signoff. At ff the copy ran but read 43.39 ppm/C where the run read 42.51. Signoff runs ngspice with an init file of its own (`ng_nomodcheck`, `ngbehavior=hsa` and others) in the run's `spice` folder. Every copied deck now gets that `.spiceinit` in its folder, and the copies then agree with signoff's runs to 0.01 ppm/C at tt, ss and ff.

### Copied decks that kept the first header

The first copies of the tt deck were given another corner's header by replacing the file in the copy's folder, but `run.sp` still included the header by the old run's absolute path, so every "corner" read exactly the tt figures. The copies now rewrite the header and cell includes of `run.sp` to their own folder, and a corner copy that reads exactly the tt figures is treated as a setup fault.
