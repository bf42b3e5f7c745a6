# Mirror flicker noise

The mirror branches are now eight 5/20 `pfet_01v8` units each (800 um2 a branch) in place of four 5/10 units. The total W/L of a branch is unchanged, so VG sits where it did at every corner, and the drain current noise of a branch at 1 kHz falls by about a third, because at a fixed current the flicker part falls with L. The row is one line of 24 units in two common-centroid groups with an end dummy on each side (153.6 x 25.9 um).

Every device biased from VG was resized for the same current at the same VG:

| Device | Before | After | Current (tt, slow_cold, fast_hot) |
|---|---|---|---|
| `iq_erramp` tail `xmt` | w=12 l=10 | w=24.4 l=20 | within 0.3% of the old device |
| `iq_erramp` sink-bias leg `xmb` | w=4 l=10 | w=8.8 l=20 | within 2.7% |
| `iq_startup` sense leg | `xms`, one 5/10 unit | `xmsa`, `xmsb`, two 5/20 units | within 0.1% |
| `iq_startup` load `xmgp` | 0.42/10 | unchanged | same, since VG is unchanged |

`iq_settle` has no device on VG.

## Unit width and the model bins

The kit's `pfet_01v8` is binned in width at 3, 5 and 7 um and in length at 8 and 20.2 um. A 5 um unit sits in the lower width bin, whose output conductance gives an Early voltage of about 430 V at 5/10 and 540 V at 5/20 (two drain voltages, 0.45 and 0.85 V, at the branch current). Every width above 5 um falls into the next bin, where the same test gives 40 to 100 V. You must therefore keep the unit at exactly 5 um and add units rather than widen them.

The first attempt used four 12/20 units a branch. Its noise was as low as that of the final mirror, but the Early voltage fell to 36 to 63 V, the drain-voltage dependence of I3/I1 against I1 moved Vref's slope by about -30 ppm/C at every corner, and `tc_restored` missed at tt (21.6 ppm/C) and slow_cold (34.3 ppm/C). A run with the old `xmt` and `xmb` and the 12/20 mirror gave the same slopes, so the amplifier's bias was not the cause.

## Figures

All figures come from `signoff sim signoff/iq_vref.toml BENCH --corner tt,slow_cold,fast_hot --samples 0 -j 2` with `iq_core`, `iq_mirror` and `iq_pair` extracted. The base runs are in `build/base_noise` and `build/base_rows`, the 12/20 attempt in `build/a1_noise`, `build/a1_rows` and `build/a1x_tc`, and the final mirror in `build/a2_rows` and `build/a2_tcsu`.

| Figure | Corner | Base (4 x 5/10) | 4 x 12/20 | 8 x 5/20 |
|---|---|---|---|---|
| vn_uvrms | tt | 27.219 | 26.090 | 26.074 |
| | slow_cold | 20.856 | 19.395 | 19.543 |
| | fast_hot | 35.838 | 35.099 | 34.935 |
| en_1k_nv | tt | 532.15 | 475.96 | 477.24 |
| | slow_cold | 502.03 | 432.70 | 437.38 |
| | fast_hot | 550.47 | 506.73 | 506.21 |
| split_mirror_nv | tt | 314.55 | 209.72 | 208.64 |
| | slow_cold | 331.40 | 223.09 | 221.21 |
| | fast_hot | 285.42 | 186.96 | 186.85 |
| idd_ua | tt | 31.656 | 31.702 | 31.766 |
| pm_deg | tt | 86.68 | 78.11 | 80.76 |
| | slow_cold | 82.16 | 68.41 | 74.11 |
| | fast_hot | 88.34 | 81.82 | 83.59 |
| psrr_10k_db | tt, slow_cold, fast_hot | 54.77, 53.45, 54.45 | 54.60, 53.86, 54.14 | 54.73, 53.52, 54.39 |
| vref_v at 27 C | tt, slow_cold, fast_hot | 0.60083, 0.60003, 0.60180 | 0.60191, 0.60119, 0.60278 | 0.60082, 0.59997, 0.60180 |
| line dvref_mv, worst | | 0.273 | 0.214 | 0.236 |
| tc_ppm | tt, slow_cold, fast_hot | 12.25, 9.00, 20.94 | 21.64, 34.33, 9.49 | 12.66, 8.46, 21.60 |
| startup t_settle_us, worst | | 46.9 | 59.9 | 53.4 |
| startup idd_peak_ua, worst | | 54.5 | 55.7 | 53.6 |

The other blocks' shares did not move. Every start-up run gave two HOLD edges, two BYPASS edges and one READY edge, as in the base.

Note that `tc_restored` (at most 20 ppm/C) is missed at fast_hot in the base as well (20.94 ppm/C), and the final mirror moves it to 21.60 ppm/C (slope 17.95 to 18.62 ppm/C). The 12/20 run with the old amplifier legs shows that the mirror itself moves the slope, so the 0.7 ppm/C most likely comes from the resized `xmt` and `xmb`, whose currents track the old ones within 0.3% and 2.7% only across the corners. The `iq` row (at most 40 uA at fast_hot) is also missed in the base (45.0 uA) and reads 45.3 uA. The mirror's share of the output noise power at 1 kHz falls from 35% to 19% at tt and from 27% to 14% at fast_hot. The spot noise is still far above 300 nV/rtHz, and the amplifier's devices are now the largest share at every corner.

`signoff run signoff/iq_mirror.toml` ends in SIGNOFF PASS, with a worst `mirror_ratio` of 0.694% (slow_cold, sample 4) against 1.6%.

## Failures

- The first draw of the 24-unit row failed DRC with 0.185 um between contacts (mcon.2) on the side of the tap ring. The cut arrays snapped each cut on its own, so a centred origin half a grid step off rounded two neighbours together. The array origin is now snapped once. The `iq_core` and `iq_pair` layouts are unchanged by this (an XOR of both against the earlier draw is empty).
- The 12/20 unit's Vref slope, described above.

## Not run

Source degeneration with `res_high_po` was screened on single branches only (a 40/20 unit on 20 kOhm cut the branch noise by a further quarter at the same VG), but it needs four times the gate area and a resistor row in the layout and was not built. The mismatch rows of `signoff/iq_vref.toml`, the `startup` crossings of `signoff/iq_crossings.toml` (ss_low_r and ff_high_r) and the signoffs of `iq_core` and `iq_pair` were not run for the final mirror.
