# Core ratio of 16

The core now runs Q1 and Q2 at a ratio of 16. Q1 keeps its two `pnp_05v5_W0p68L0p68` units, because one unit's emitter resistance and high-injection knee made the resistor corner move the slope of Vref (design notes, Centring with the resistors' temperature coefficient). Q2 grows from 16 to 32 units. Delta-VEB rises from VT ln 8 to VT ln 16, and R1 grows with it so that the PTAT current stays where it was.

The amplifier's input noise and the thermal noise of the sense taps reach Vref with a gain of about R3/(Z2 - Z1), where Z1 and Z2 are the small-signal impedances at V1 and V2. A longer R1 raises Z2 - Z1 and so lowers that gain. The noise power of the amplifier and the core resistors, 55 to 73% of the band power before the change, fell to 0.61 or 0.62 of its value at every corner. The output noise in the band fell by 14 to 17% and the density at 1 kHz by 13 to 16%.

Unless a figure says otherwise, it comes from `signoff sim signoff/iq_vref.toml BENCH --corner tt,slow_cold,fast_hot --samples 0 -j 2` on the extracted leaves, with the kit's body TC put back as every bench does. "Before" is commit 59acc1b (sense taps at 13/15). Its noise run (`build/base_noise`) was made in this worktree before any change, and its other runs from a copy of that commit under `build/base_tree`. "After" is the circuit of this note.

## Cell and layout

| Item | Before | After |
|---|---|---|
| Q1 | 2 units | 2 units |
| Q2 | 16 units | 32 units |
| PNP array | 7 x 7, 31 dummies (outer ring and middle cross) | 9 x 7, 29 dummies (outer ring of 28 and the centre) |
| R1 | 2 units, w = 5.73 um, l = 40.97 um, 28.9 kOhm | 4 units, w = 5.73 um, l = 27.19 um, 38.5 kOhm |
| R2/R1 | 8.15 | 6.13 |
| R2, R2' | 15 units of 44.54 um each | unchanged |
| `iq_core` size | 250.65 x 57.92 um | 270.75 x 57.92 um (15680 um2, 8% more) |

The array, with the top row first (D dummy, 1 Q1, 2 Q2), is:

    DDDDDDDDD
    D2222222D
    D2222222D
    D221D122D
    D2222222D
    D2222222D
    DDDDDDDDD

Q1 sits on the middle row either side of the centre dummy, and Q2 fills the rest of the inner 7 x 5, so both have their centroid at the array's centre. The outer ring holds every one of its dummy positions, so two of them can be given to a third device later. The Q2 emitters are joined on met2 along each run of Q2 in a row and down the outer Q2 columns (1 and 7). The middle row has two runs (columns 1 to 2 and 6 to 7), so its met2 stops short of Q1's met2 pads, and `layout/draw.py` stops with an error if a run ever fails to reach an outer Q2 column. The Q1 emitters stay on met3 along the middle row.

R1 takes four units of 27.19 um in place of two longer ones. Two units of about 54.6 um would be 10 um longer than the R2 units and push the routing lanes out, so the cell would grow taller. The four units link alternately at the bottom and at the top, so V2 and E2 both leave at the top, as before. The heads make 0.55% of R1's resistance, against 0.34% for R2, and the centring takes up the difference in their TC.

## Noise

| Figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| vn_uvrms | 27.22 | 22.98 | 20.86 | 17.92 | 35.84 | 29.68 |
| en_1k_nv | 532.2 | 455.0 | 502.0 | 436.5 | 550.5 | 461.6 |
| split_amplifier_devices_nv | 291.6 | 226.7 | 242.0 | 188.4 | 336.5 | 261.0 |
| split_amplifier_resistors_nv | 185.3 | 144.1 | 160.8 | 125.2 | 208.5 | 161.7 |
| split_mirror_nv | 314.6 | 292.4 | 331.4 | 308.7 | 285.4 | 264.2 |
| split_core_resistors_nv | 192.6 | 155.0 | 180.9 | 145.9 | 193.7 | 155.5 |
| split_pnp_nv | 76.4 | 58.3 | 73.5 | 56.0 | 76.8 | 58.4 |
| split_filter_nv | 142.1 | 142.1 | 134.7 | 134.7 | 140.3 | 140.3 |
| split_rest_nv | 41.8 | 41.8 | 39.4 | 39.4 | 41.7 | 41.7 |

Runs: `build/base_noise` (before) and `build/rows_a2` (after). The band noise by block in each run's `noise_split.md` gives the power ratios below.

| Power ratio, after over before, 1 kHz to 1 MHz | tt | slow_cold | fast_hot |
|---|---|---|---|
| amplifier devices and resistors | 0.605 | 0.606 | 0.602 |
| amplifier and core resistors together | 0.617 | 0.620 | 0.612 |
| whole output | 0.713 | 0.738 | 0.686 |

The gain fell by a factor of about 1.29, not the 1.33 of ln 16 / ln 8, because R2 shunts both branches. With the emitter resistance re = VT/IE of about 10 kOhm at 2.5 uA, Z1 = R2 || re and Z2 = R2' || (R1 + re), so Z2 - Z1 is about 23.8 kOhm before and 30.5 kOhm after. Their ratio of 1.28 predicts a power ratio of 0.61, as measured. The core resistors fell a little less than the amplifier because R1's own noise grows with R1. The mirror's density at 1 kHz also fell by about 7%, and the PNPs' by 24%.

The fast_hot band noise is now 29.7 uVrms, 0.3 uVrms under the 30 uVrms goal, so this change alone meets it at every corner with little to spare. The largest shares at 1 kHz are now the mirror (33% of the power at fast_hot, 77% of it flicker) and the amplifier devices (32%).

## Temperature coefficient and centring

The commit before this change already missed `tc_restored` at fast_hot. Moving the sense taps to 13/15 had left the box TC off centre, at 12.25, 9.00 and 20.94 ppm/C with slopes of 6.80, -3.70 and 17.95 ppm/C at tt, slow_cold and fast_hot (`build/base_tree/build/base_tc`). The figures of 9.6, 13.2 and 14.7 ppm/C in the README come from commit f2c99ed, before the taps moved. R1 was centred on the new circuit so that the box TC at slow_cold equals that at fast_hot.

| Attempt | R1 units | tt tc / slope (ppm/C) | slow_cold tc / slope | fast_hot tc / slope | Run |
|---|---|---|---|---|---|
| Before | 2 x 40.97 um | 12.25 / 6.80 | 9.00 / -3.70 | 20.94 / 17.95 | `build/base_tree/build/base_tc` |
| 1 | 4 x 27.33 um (ln 16 / ln 8 on the body) | 14.30 / -8.29 | 19.85 / -16.45 | 11.43 / 0.47 | `build/tc_a1` |
| 2 | 4 x 27.19 um | 11.66 / -0.89 | 14.97 / -9.15 | 14.95 / 7.95 | `build/tc_a2` |

Attempt 1 scaled the body of R1 by exactly ln 16 / ln 8, and came out 8.4 ppm/C low at every corner. Delta-VEB grows slightly less than that ratio, because Q1's excess VEB at its current density stays while Q2's halves. As before, 1% of R1 moves the slope by about 16 ppm/C, so attempt 2 shortened the body by 0.5%.

The spread of slope between slow_cold and fast_hot fell from 21.7 to 17.1 ppm/C. The bow grew from 0.49, 0.48 and 0.42 mV to 0.64, 0.62 and 0.59 mV at tt, slow_cold and fast_hot. The bow adds to the box TC at every corner, which is why tt reads 11.7 ppm/C with a slope of only -0.9 ppm/C.

## Rows

Every row below was met after the change. The `iq` bench was run at every corner, but its row judges tt alone, so the fast_hot figure is given for comparison only. Runs after the change: `build/rows_a2` (vref, iq, line, psrr, noise, loop), `build/tc_a2`, `build/startup_a2`, `build/model_a2` (tt), `build/model_a2_ends` (slow_cold, fast_hot), `build/trimmed_a2` (tt) and `build/trimmed_a2_ends` (slow_cold, fast_hot). Runs before: `build/base_tree/build/base_rows`, `base_tc` and `base_trimmed` (tt only). The `trimmed` runs take the row's 20 mismatch samples (`--samples` left out).

| Row | Limit | Before tt / slow_cold / fast_hot | After tt / slow_cold / fast_hot |
|---|---|---|---|
| vref (V) | 0.585 to 0.615 | 0.6008 / 0.6000 / 0.6018 | 0.6007 / 0.6001 / 0.6014 |
| tc (ppm/C) | at most 60 | 12.25 / 9.00 / 20.94 | 11.66 / 14.97 / 14.95 |
| tc_restored (ppm/C) | at most 20 | 12.25 / 9.00 / 20.94 (missed) | 11.66 / 14.97 / 14.95 |
| hot_offset (uV) | at most 20 | 4.0 / 4.5 / 3.5 | 4.0 / 4.5 / 3.5 |
| tap_offset (uV) | at most 5 | 0 / 1 / 1 | 1 / 1 / 1 |
| iq, idd_ua (uA) | at most 40 at tt, 34 by the budget | 31.66 / 22.60 / 45.00 | 31.65 / 22.60 / 44.92 |
| line (mV, worst of -40 and 105 C) | at most 1.5 | 0.218 / 0.273 / 0.239 | 0.190 / 0.231 / 0.207 |
| psrr (dB) | at least 45 | 54.77 / 53.45 / 54.45 | 55.92 / 54.91 / 55.55 |
| noise (uVrms) | at most 60 | 27.22 / 20.86 / 35.84 | 22.98 / 17.92 / 29.68 |
| loop_pm (deg) | at least 50 | 86.7 / 82.2 / 88.3 | 80.0 / 72.1 / 83.6 |
| startup (us, worst) | at most 500 | 35.7 / 46.9 / 27.9 | 36.4 / 47.8 / 28.4 |
| startup_fast (us) | at most 100 | 46.9 at worst | 47.8 at worst |
| startup_peak (uA, worst) | at most 60 | 41.1 / 35.5 / 54.5 | 43.0 / 38.7 / 55.7 |
| bypass_cover | at least 2 | 2.65 least (slow_cold, -40 C) | 4.55 least (slow_cold, -40 C) |
| bypass_step (uV) | at most 200 | 29.3 at worst | 28.4 at worst |
| startup_edges, bypass_edges, ready_edges | exactly 2, 2, 1 | met everywhere | met everywhere |
| model_agreement (mV) | at most 2 | not run | 0.030 / 0.042 / 0.074 |
| model_27c (mV) | at most 0.5 | not run | 0.026 / 0.008 / 0.050 |
| trimmed (mV, worst of 20 samples) | at most 4 | 3.05 at tt | 3.08 / 3.13 / 2.96 |

The untrimmed Vref at mid code over the 20 samples at tt has a sigma of 4.03 mV after the change against 4.90 mV before, likely because the amplifier's offset reaches Vref with the same lower gain as its noise. The model's TC agrees with the circuit's to 0.5 ppm/C at every corner (11.62, 14.50 and 14.64 ppm/C against 11.66, 14.97 and 14.95).

The loop's crossover rose from 521, 561 and 469 kHz to 703, 763 and 624 kHz, and its gain by about 2 dB, because the same larger Z2 - Z1 that lowers the noise gain raises the loop gain. The phase margin fell by 5 to 10 degrees and keeps 44% margin at slow_cold. The peak supply current at start-up rose by 1.2 uA at fast_hot and 105 C, which leaves 7.2% margin against 9.1% before, under the 10% that the architecture asks of a binding row. The same happens at the crossings. `signoff sim signoff/iq_crossings.toml startup --corner ss_low_r,ff_high_r --samples 0 -j 2` reads `peak_crossed` at 57.97 uA at worst (ss with low resistors, 10 C, 1.98 V), against 56.09 uA before, so its margin falls from 6.5% to 3.4% (runs `build/crossings_a2` and `build/base_tree/build/base_crossings`). At ss with low resistors and 1.62 V the peak rose most, by 6.3 to 7.2 uA, but stays under the 1.98 V figures. The other crossing rows are met (`startup_crossed` 45.0 us at worst, two HOLD edges everywhere). The peak is a spike of about 1 us at the release, after which the supply current settles with no ringing. A likely cause, not yet checked in a probe, is that the core's larger Z2 - Z1 drives the amplifier harder as the start-up lets go. The amplifier and mirror work both touch this row, so it needs to be checked again once their changes are merged.

The start-up waveforms of `build/startup_a2` at fast_hot and 105 C and at slow_cold and -40 C show HOLD with two edges and one approach to the final value. At fast_hot and 105 C Vref overshoots once by 1.1 mV at 35 us and is within 0.2 mV from 60 us on. At slow_cold and -40 C it rises to 0.6000 V at 76 us and falls back by 0.6 mV to its final 0.5995 V by 150 us. No ringing and no false state were seen.

The model bench reads the 32-unit Q2 with no change to `benches/blocks.py` beyond a stale comment on the 8-unit Q2. Its `iq_core` block run at tt fits delta-VEB at 0.058 V at -40 C and 0.093 V at 105 C, inside the block run's bound of 0.02 to 0.12 V.

## Layout sign-off

`signoff run signoff/iq_core.toml -j 2` ends in SIGNOFF PASS with the final cell: zero DRC errors, an LVS match of 100 devices and 6 ports, `tap_balance` at 0.594 mV at worst (slow_cold, sample 7, against 2.1 mV), and the planted fault `q2_unit_off_emitter` caught by LVS. The first run of attempt 1 read 0.803 mV at worst (slow_cold, sample 19). `iq_mirror` and `iq_pair` were not touched.

The fault patch no longer applied, because its context lines had moved and the Q2 comment above the loop had changed. It was remade against the new `layout/draw.py` as the same slip (the Q2 loop skips the first Q2 unit, at row 1, column 1), with its opening lines kept and the unit count in them changed from fifteen of sixteen to thirty-one of thirty-two.

## Not run

The rows on mismatch samples other than `trimmed` and `tap_balance` (`tc_mismatch`, `startup_mismatch`, `startup_fast_mismatch`, `startup_edges_mismatch`), `ladder`, `ladder_trimmed`, `filter`, `leak` and `timer` were not run, nor was the whole `signoff run signoff/iq_vref.toml`. The core does not enter the `filter`, `leak` and `timer` benches. The `model` and `trimmed` benches were not run before the change except `trimmed` at tt. `make test` passes. `make images` was not run, so `doc/img/iq_core.png` still shows the 7 x 7 array, and the README's Results table still gives the CI run at commit f2c99ed.
