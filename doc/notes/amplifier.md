# Amplifier noise at 4.5 uA of tail

The first stage of `iq_erramp` now runs at 4.5 uA of tail at tt (2.25 uA a side) in place of 3 uA. The current is paid for by a smaller second-stage sink, so the supply current at tt stays at 33.36 uA against the 34 uA ceiling. At the same time the input pair is wider and shorter, the load degeneration is larger, and the Miller capacitor is doubled so that the crossover and the slew of VG at the start-up release stay near their old values.

| Device | Before | Now | Reason |
|---|---|---|---|
| `xmt` (tail) | 12/10, 2.4 units of the 5/10 mirror unit | 19/10, 3.8 units | more pair current |
| `xpair` (`iq_pair`) | 64/6.25 each, four 16 um fingers | 128/4 each, eight 16/4 fingers, ABBA twice | higher gm/I, 512 um2 a device |
| `xmn1` to `xmn4` | lvt 16/10 on 65 kOhm (w = 1, l = 200) | lvt 56/5 on 60 kOhm (l = 185) | larger drop, lower VGS |
| `xmp3`, `xmp4` | lvt 4/8 on 163 kOhm (l = 500) | lvt 7/8 on 93 kOhm (l = 286) | same drop at the new current |
| `xmb` (sink bias leg) | 4/10, 0.8 units | 2/10, 0.4 units (0.62 uA at tt) | pays for the tail |
| `xmnb` | 8/20 | 4/20 | each sink unit is four times the diode |
| sink | three 16/20 units (`xmn6a` to `xmn6c`) | two units, about 5 uA at tt | pays for the tail |
| `xmcs` | 36/4 | 144/4 | holds X near FP (see the TC below) |
| `xmnq` (preset replica) | 16/20 | 8/20, twice `xmnb` as before | preset of the weaker sink |
| Miller capacitor | two 35 x 35 um MIM | four 35 x 35 um MIM | crossover and release slew |

The only change on the two lines biased from VG is their ratio to the mirror unit: `xmt` goes from 2.4 to 3.8 units and `xmb` from 0.8 to 0.4 units, at the unit's own length.

## Operating point

The figures below come from the operating point of the noise deck of run `build/a4_rows` (`signoff sim signoff/iq_vref.toml noise ... --out build/a4_rows`), with the amplifier's nodes printed. Attempts 5 and 6 changed only the preset and the Miller capacitor, which do not move it.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| Tail current | 4.50 uA | 3.10 uA | 6.53 uA |
| Pair source-drain voltage | 0.52 V | 0.79 V | 0.215 V |
| Tail source-drain voltage, vdsat | 0.70 V, 0.229 V | 0.238 V, 0.170 V | 1.19 V, 0.307 V |
| `xmn3` drain-source voltage | 0.60 V | 0.42 V | 0.75 V |
| X, FP | 0.726 V, 0.741 V | 0.438 V, 0.521 V | 1.027 V, 0.933 V |

The wider pair lowers its source-gate voltage, so the tail at slow_cold and -40 C keeps more room than before (0.238 V against 0.196 V in the `line` bench's `tail_vsd_min_v`). At fast_hot the pair's drain-source voltage is the limit, because the input common mode is lowest there (0.536 V at 105 C).

## Results

Every figure is from `signoff sim signoff/iq_vref.toml BENCH --corner tt,slow_cold,fast_hot --samples 0 -j 2`, with `iq_core`, `iq_mirror` and `iq_pair` extracted. Before is run `build/base_noise` and `build/base_rows` at commit 59acc1b, after is run `build/a5_rows`.

| Figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| vn_uvrms | 27.22 | 23.61 | 20.86 | 18.80 | 35.84 | 29.67 |
| en_1k_nv | 532.2 | 471.6 | 502.0 | 460.9 | 550.5 | 466.3 |
| split_amplifier_devices_nv | 291.6 | 200.3 | 242.0 | 173.1 | 336.5 | 220.6 |
| split_amplifier_resistors_nv | 185.3 | 133.9 | 160.8 | 120.3 | 208.5 | 148.1 |
| amplifier devices, 1 kHz to 1 MHz (uVrms) | 15.08 | 10.03 | 10.26 | 7.05 | 21.92 | 14.06 |
| amplifier resistors, 1 kHz to 1 MHz (uVrms) | 10.94 | 7.89 | 7.74 | 5.79 | 15.63 | 11.09 |
| idd_ua | 31.66 | 33.36 | | | | |
| loop_pm (deg) | 86.7 | 97.7 | 82.2 | 84.2 | 88.3 | 103.7 |
| psrr_10k_db | 54.77 | 54.76 | 53.45 | 53.61 | 54.45 | 54.50 |
| line, worst of -40 and 105 C (mV) | 0.218 | 0.146 | 0.273 | 0.186 | 0.239 | 0.165 |
| tc (ppm/C) | 12.25 | 11.69 | 9.00 | 8.28 | 20.94 | 20.26 |
| startup, worst (us) | 35.7 | 37.2 | 46.9 | 48.7 | 27.9 | 29.1 |
| startup_peak, worst (uA) | 41.1 | 43.5 | 35.5 | 36.8 | 54.5 | 56.0 |
| hot_offset (uV) | 4 | 4 | 4.5 | 4.5 | 3.5 | 3.4 |
| vref (V) | 0.60083 | 0.59991 | 0.59999 | 0.59918 | 0.60181 | 0.60074 |

The mirror, core and filter shares do not move. The noise row is met at every corner and fast_hot is now under 30 uVrms, by 0.3 uVrms. Every start-up point has two HOLD edges, two BYPASS edges and one READY edge, and `bypass_cover` is 4.53 at least. `startup_peak` keeps 6.7% of margin at fast_hot and -40 C, against 9.2% before.

At fast_hot and 1 kHz the largest amplifier share is now the pair (188 nV/rtHz for both devices, 37% flicker), then the load resistors (65 to 71 nV/rtHz each), the fold PMOS (50 nV/rtHz each, 64% flicker) and the loads (43 to 48 nV/rtHz each). The devices on the fold side (`xmn3`, `xmn4`, `xrn3`, `xrn4`) read about 7% above those of the diode side, because the pair's 0.215 V of drain-source voltage leaves it near the edge of saturation at 105 C.

## Attempts

| Attempt | Change from the one before | Run | Result |
|---|---|---|---|
| 1 | tail 21/10 (5.25 uA nominal), pair 128/4, loads 28/10 on 57 kOhm, fold 7/8 on 93 kOhm, sink bias 2/10 and 4/20, sink of two units | `build/a1_noise` (noise, iq) | 23.36 / 18.64 / 31.07 uVrms, idd 34.30 uA at tt, over the ceiling |
| 2 | tail 19/10, loads 56/5 on 60 kOhm | `build/a2_noise`, `build/a2_rows` | 23.59 / 18.77 / 29.70 uVrms, idd 33.41 uA, startup_peak 65.7 uA at fast_hot and 105 C |
| 3 | Miller capacitor from two 35 x 35 to three 37 x 37 um | `build/a3_rows` | startup_peak 54.7 uA, loop_pm 84.9 deg least, tc 24.64 ppm/C at fast_hot |
| 4 | `xmcs` from 36/4 to 144/4 | `build/a4_rows`, `build/a4_cross` | tc 20.26 ppm/C at fast_hot, `peak_crossed` 66.5 uA at ss with low resistors, 105 C and 1.62 V |
| 5 | preset replica `xmnq` from 16/20 to 8/20 | `build/scratch_p1` | `peak_crossed` 58.6 uA worst, `startup_peak` 58.0 uA at fast_hot |
| 6 | Miller capacitor four 35 x 35 um | `build/scratch_p5`, `build/a5_rows`, `build/a5_cross` | the figures above |

Each noise figure is given as tt / slow_cold / fast_hot.

## Failures met

### Pair at the edge of saturation at fast_hot

In attempt 1 the 28/10 loads took a VGS of 0.488 V at fast_hot and 105 C, and with 0.186 V across each load resistor the pair kept only 0.132 V of drain-source voltage. The noise of the fold-side loads and resistors then read 1.5 times that of the diode side. The loads are now 56/5, four times the W/L at the same area, which lowers their VGS to 0.40 V and gives the pair 0.215 V. A 112/10 load (same W/L, four times the area) gave the same TC, so the shorter length costs nothing there, and its gate capacitance would have loaded the diode nodes.

### Supply peak at the start-up release

Attempt 2 raised `startup_peak` from 54.5 to 65.7 uA at fast_hot and 105 C, and from 49.8 to 63.4 uA at -40 C. Putting back the old second stage (sink bias 4/10 and 8/20, three sink units) left it at 66.4 uA (`build/e1_startup`), so the sink was not the cause. A copy of the start-up deck with 0.05 us steps showed VG falling 80 mV under its final value at the release, with V1 - V2 at -53 mV. The first stage's larger current slews VG faster while the injection holds V1 above V2, and the core overshoots when the start-up lets go. The Miller capacitor was first raised by the ratio of the new to the old first-stage current (three 37 x 37 um), which brought the peak back to 54.7 uA (`build/e3_startup`) and the crossover back from 940 kHz to 760 kHz at slow_cold.

### Supply peak at the crossings

With the second stage of attempt 4, `peak_crossed` read 66.5 uA at ss with low resistors, 105 C and 1.62 V, and 60.8 uA at 10 C and 1.98 V (`build/a4_cross`). A copy of the first deck with 0.05 us steps (`build/probe/su_a4_ss105`) showed the failure that the preset was made for. While the injection holds V1 - V2 near 40 mV, the sink cannot pull VG down as fast as the first stage asks, X rises to 1.015 V, and at the release its fall reaches VG through the Miller capacitor. VG dips from 0.342 to 0.193 V, and the supply rings for about four cycles of 2 us. The sink has two units now, so with the 16/20 replica the preset gave it 0.6 uA during the hold against 0.9 uA before. The replica is now 8/20, twice `xmnb` as before, which raises the preset to about a quarter of the final sink. That alone gave 58.6 uA at the crossings and 58.0 uA at fast_hot and 105 C (`build/scratch_p1`), because the stronger preset steepens the approach at fast_hot. Four 35 x 35 um capacitors, twice the old Miller capacitor, slow VG further and gave 44.7 to 51.5 uA at the four ss points and 53.0 uA at fast_hot (`build/scratch_p5`).

### TC at fast_hot

With the first stage alone changed (attempt 3) the Vref slope rose by 3 to 5 ppm/C at every corner, and the tc figure at fast_hot by 3.7 ppm/C. Note that the tc figure at fast_hot already read 20.94 ppm/C at commit 59acc1b, above the 20 ppm/C of the row `tc_restored`, before any change here. Six probes at fast_hot only (`signoff sim signoff/iq_vref.toml tc --corner fast_hot --samples 0 -j 1`, each in a scratch copy of the tree under `build/scratch_v1` to `build/scratch_v6`) located the drift in the level of X against FP, which sets the systematic offset of the fold.

| Probe | Change from attempt 3 | tc at fast_hot (ppm/C) | vn at fast_hot (uVrms) |
|---|---|---|---|
| v1 | loads 112/10 | 24.90 | |
| v2 | old second stage (X lower) | 26.09 | |
| v3 | `xmcs` 72/4 (X higher) | 22.60 | |
| v4 | pair 128/6.25 | 22.98 | |
| v5 | `xmcs` 144/4 | 20.26 | |
| v6 | pair 128/6.25 and `xmcs` 72/4 | 20.85 | 30.32 |

The 144/4 second stage keeps the shorter pair and its lower noise, so it was chosen. The row `tc_restored` is still missed at fast_hot, by 0.26 ppm/C, as it was before the change.

## Checks

| Command | Result |
|---|---|
| `signoff run signoff/iq_pair.toml` | SIGNOFF PASS, DRC and LVS clean, `pair_offset` 1.69 mV worst of 60 samples (fast_hot, sample 20) against 2.6 mV |
| `signoff sim signoff/iq_crossings.toml startup --corner ss_low_r,ff_high_r --samples 0 -j 2 --out build/a5_cross` | every row met, `peak_crossed` 31.4 to 58.0 uA (worst ss, low R, -40 C, 1.98 V, 3.4% margin, against 54.07 uA before), `startup_crossed` 48.0 us worst, two HOLD edges everywhere |

The start-up waveforms were looked at in copies of the start-up decks with 0.05 us steps. At fast_hot and -40 C (`build/probe/su_a5_fh40`, the worst `startup_peak` of attempt 6) VG dips to 0.529 V against its final 0.614 V for under a microsecond at the release (56.2 uA), then settles in one direction without ringing. With the second stage of attempt 4, at fast_hot and 105 C VG dipped 18 mV and at slow_cold and -40 C it dipped to 0.180 V against 0.270 V, each settling without ringing (`build/probe/su_a4_fh105`, `build/probe/su_a4_sc40`).

Not run: the `model`, `trimmed`, `ladder`, `filter`, `leak` and `timer` benches, the mismatch samples of the start-up rows, `signoff run signoff/iq_vref.toml` as a whole, and the `iq_core` and `iq_mirror` configurations, whose cells are unchanged.
