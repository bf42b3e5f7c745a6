# Supply-current peak at the start-up release

The row `peak_crossed` is met at every crossing point with a preset of the second stage's sink bias (NBF in `iq_erramp`) while HOLD is high. Three tail-sized PMOS chains (about 0.3 uA) feed a replica of the bias diode (`xmnq`, 16/20, twice the width of `xmnb`), and an NMOS switch (`xmqf`, 0.5/1) ties NBF to it. The sink then has most of its strength before the core nears its operating point, the first stage stays in its linear range through the approach, and the release no longer pulls VG down through the Miller capacitor. After release the chains and the switch are off, and NBF follows NB through the filter.

The replica is twice as wide as `xmnb`, so the preset stays under the final bias of the sink at every corner and supply, although the chains' current rises with the supply. Narrower replicas preset the sink above its final strength and broke the row `startup_peak` at fast_hot, as the attempts below show.

## Cause

The row `peak_crossed` (at most 60 uA) missed at ss with low resistors, 105 C and 1.62 V with 71.7 uA (`signoff sim signoff/iq_crossings.toml startup --corner ss_low_r --samples 0 --at vdd=1.62 --at temp=105`, commit 6c73c6e). A copy of that run's deck with 0.05 us steps and the amplifier's nodes saved gave the waveforms below. The finer steps read 74.5 uA at 25.1 us.

| Time (us) | Supply (uA) | VG (V) | V1 - V2 (mV) | X (V) | NBF (V) | HOLD (V) |
|---|---|---|---|---|---|---|
| 19.9 | 15.4 | 0.467 | 38.6 | 0.822 | 0.295 | 1.62 |
| 22.4 | 21.0 | 0.420 | 43.3 | 1.063 | 0.353 | 1.62 |
| 23.9 | 31.1 | 0.355 | 16.0 | 1.139 | 0.383 | 0.14 |
| 25.0 | 66.8 | 0.157 | -125 | 0.752 | 0.400 | 0 |
| 25.5 | 41.7 | 0.304 | -20 | 0.597 | 0.412 | 0 |
| 28.5 | 45.8 | 0.267 | -40 | 0.672 | 0.454 | 0 |

Through most of the hold X sits near 0.75 V and the second stage is active. As V1 reaches 0.5 V, the core's V1 - V2 grows to about 40 mV, and the amplifier asks for VG to fall faster than the sink can pull it, because NBF is still charging through its filter (0.38 V of about 0.62 V). X rises to 1.14 V and cuts off `xmcs`. When V2 crosses V1 after the release, X has to fall about 0.45 V before `xmcs` conducts again, and with the second stage off that fall reaches VG through the Miller capacitor almost one for one. VG dips to 0.157 V, and the loop rings twice with a period of about 3.5 us.

At ff with high resistors, 105 C and 1.62 V the peak is 37.3 uA in the same probe. X never goes above 0.84 V there, and the release comes at 88% of the final current instead of 72%.

Two probes located the cause. With NBF held at 0.6 V by an ideal source (analysis only), the peak at ss with low resistors fell to 39.4 uA with no ringing. With a switch that tied NBF straight to NB while HOLD was high, the peak read 62.2 uA. The sink then tracked VG with no delay, and that positive path made the final approach steeper, so the current ran to 50 uA before HOLD fell. The preset avoids both, because the replica does not follow VG.

## Attempts

| Attempt | Change | Peak at ss, low R, 105 C, 1.62 V (probe, 0.05 us) |
|---|---|---|
| Probe | NBF tied to NB while HOLD is high (0.42/1 switch) | 62.2 uA |
| Probe | The same switch at 0.42/5 | 58.8 uA |
| Probe | The same switch at 0.42/20 | ngspice stopped at the first time point |
| Probe | Preset from one chain (0.1 uA) | 60.4 uA, NBF still charging at release |
| 1 | Preset from three chains (0.3 uA), replica 0.5/20 | 44.7 uA, no ringing |
| 3 | The same chains, replica 16/20 | 45.8 uA (sign-off deck) |

The 0.42/20 switch stopped on the kit's NaN for a narrow, long nfet. Every long nfet of the preset is 0.5 um wide.

## Results of the attempts

Attempt 1 (commit 89cf752) used a replica of 1/16 of `xmnb` (0.5/20). It passed `signoff run signoff/iq_crossings.toml -j 2` with every row met. The peaks at 1.62 V were 27.3 to 44.4 uA, but at 1.98 V they rose to 38.2 to 58.2 uA (ss with low resistors, 105 C), which leaves 3% of margin. `signoff sim signoff/iq_vref.toml startup --corner tt,slow_cold,fast_hot --samples 0 -j 1` met every row except `startup_peak`, which read 62.04 uA at fast_hot and 105 C against 50.9 uA before the change.

Attempt 2 widened the replica to 1/8 of `xmnb` (1.0/20). The peak at ss with low resistors and 105 C read 44.3 uA at 1.62 V and 57.2 uA at 1.98 V, and `startup_peak` at fast_hot and 105 C read 61.3 uA.

The chains' current grows with the supply, because their gates sit at VSS. With a narrow replica the preset put the sink above its final strength (0.3 uA into 1/16 of the diode is the bias of about 5 uA in `xmnb`, against its final 1 uA), so during the approach the sink pulled VG down harder than at the operating point and the core overshot before the release. Attempt 3 keeps the chains and widens the replica to twice `xmnb` (16/20). The preset then equals about 0.15 uA in `xmnb` at 1.62 V, and it stays under the final 1 uA for as long as the chains give less than 2 uA. That still gives most of the sink's gate voltage in the time the chains need to charge the filter capacitors. Copies of the sign-off start-up decks with only the replica changed gave the peaks below (probe, with the bench's own steps). The row without a replica and the rows for 0.5/20 and 1.0/20 are the figures of commit ec7b00d and of attempts 1 and 2 given above, except 55.3 uA, which is from the probe.

| Replica | ss, low R, 105 C, 1.62 V | ss, low R, 105 C, 1.98 V | fast_hot, 105 C |
|---|---|---|---|
| None (commit ec7b00d) | 71.7 uA | 55.3 uA | 50.9 uA |
| 0.5/20 | 44.7 uA | 58.2 uA | 62.0 uA |
| 1.0/20 | 44.3 uA | 57.2 uA | 61.3 uA |
| 4/20 | 44.1 uA | | 58.4 uA |
| 8/20 | 44.2 uA | 54.0 uA | 54.3 uA |
| 16/20 | 46.0 uA | 52.5 uA | 51.9 uA |
| 32/20 | 49.9 uA | | |

A 0.5/20 switch across the filter while HOLD is high, which lets NBF follow NB about five times faster with no preset (probe), gave 56.9 uA at 1.62 V and 52.1 uA at fast_hot, so the faster filter alone leaves less margin.

The checks of attempt 3 gave the figures below. Every row listed was met.

| Command | Rows | Result |
|---|---|---|
| `signoff sim signoff/iq_crossings.toml startup --corner ss_low_r --samples 0 --at vdd=1.62,1.98 --at temp=105 -j 2` | `peak_crossed` | 45.82 uA at 1.62 V, 51.93 uA at 1.98 V |
| `signoff sim signoff/iq_vref.toml startup --corner fast_hot,tt,slow_cold --samples 0 -j 3` | `startup_peak` | 51.30 uA worst (fast_hot, 105 C) |
| | `startup_fast` | 46.4 us worst (slow_cold, -40 C) |
| | `startup_edges`, `bypass_edges`, `ready_edges` | 2, 2 and 1 at every point |
| | `bypass_cover` | 2.48 least (slow_cold, -40 C) |
| | `bypass_step` | 25.5 uV worst (fast_hot, 105 C) |
| `signoff run signoff/iq_crossings.toml -j 3` | every row | PASS, `peak_crossed` 26.9 to 54.07 uA (worst ss, low R, 10 C, 1.98 V) |
| `signoff sim signoff/iq_vref.toml loop psrr noise line tc iq --corner tt,slow_cold,fast_hot --samples 0 -j 3` | `loop_pm` | 82.8 deg least (slow_cold) |
| | `psrr` | 52.8 dB least (slow_cold) |
| | `noise` | 43.4 uVrms worst (fast_hot) |
| | `line` | 0.263 mV worst (slow_cold, 105 C) |
| | `tc`, `tc_restored` | 14.7 ppm/C worst (fast_hot) |
| | `iq` (tt only) | 31.68 uA at tt |
| `signoff sim signoff/iq_vref.toml startup --corner slow_cold,fast_hot --samples 20 -j 3` | `startup_mismatch`, `startup_fast_mismatch` | 47.0 us worst (slow_cold, sample 6) |
| | `startup_edges_mismatch` | 2 on all 40 samples |

Note that the same `iq` bench read 45.0 uA at fast_hot, which the row does not judge, and that the stretch row `spot_noise` read 560 to 650 nV/rtHz against its 300 nV/rtHz goal. `signoff sim signoff/iq_vref.toml noise iq --corner fast_hot,tt,slow_cold --samples 0 -j 3` on the amplifier of commit ec7b00d gave the same figures (45.0 uA, 560 to 650 nV/rtHz), so neither comes from the preset.

Over the 40 mismatch samples the start-up peak read 26.4 to 30.2 uA at slow_cold and 49.2 to 53.5 uA at fast_hot, and the figure of `bypass_cover` read 2.14 least (slow_cold). That row is judged on the nominal runs only.

