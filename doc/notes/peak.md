# Supply-current peak at the start-up release

The row `peak_crossed` is still missed at ss with low resistors, 105 C and 1.62 V (71.7 uA), and the amplifier is back at its circuit of commit 6c73c6e. A preset of the second stage's sink bias met the row at every crossing point but broke the locked row `startup_peak` at fast_hot and 105 C, as the attempts below show.

In the preset, the sink bias of the amplifier's second stage (NBF in `iq_erramp`) was preset while HOLD was high. Three tail-sized PMOS chains (about 0.3 uA) feed a narrow replica of the bias diode (`xmnq`, 0.5/20, 1/16 of `xmnb`), and an NMOS switch (`xmqf`, 0.5/1) ties NBF to it. The sink was then close to its final strength before the core nears its operating point, the first stage stayed in its linear range through the approach, and the release no longer pulled VG down through the Miller capacitor. After release the chains and the switch were off, and NBF followed NB through the filter.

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

Two probes located the cause. With NBF held at 0.6 V by an ideal source (analysis only), the peak at ss with low resistors fell to 39.4 uA with no ringing. With a switch that tied NBF straight to NB while HOLD was high, the peak read 62.2 uA. The sink then tracked VG with no delay, and that positive path made the final approach steeper, so the current ran to 50 uA before HOLD fell. The preset avoided both, because the replica does not follow VG.

## Attempts

| Attempt | Change | Peak at ss, low R, 105 C, 1.62 V (probe, 0.05 us) |
|---|---|---|
| Probe | NBF tied to NB while HOLD is high (0.42/1 switch) | 62.2 uA |
| Probe | The same switch at 0.42/5 | 58.8 uA |
| Probe | The same switch at 0.42/20 | ngspice stopped at the first time point |
| Probe | Preset from one chain (0.1 uA) | 60.4 uA, NBF still charging at release |
| 1 | Preset from three chains (0.3 uA) | 44.7 uA, no ringing |

The 0.42/20 switch stopped on the kit's NaN for a narrow, long nfet. Every long nfet of the preset is 0.5 um wide.

## Results of the attempts

Attempt 1 (commit 89cf752) passed `signoff run signoff/iq_crossings.toml -j 2` with every row met. The peaks at 1.62 V were 27.3 to 44.4 uA, but at 1.98 V they rose to 38.2 to 58.2 uA (ss with low resistors, 105 C), which leaves 3% of margin. `signoff sim signoff/iq_vref.toml startup --corner tt,slow_cold,fast_hot --samples 0 -j 1` met every row except `startup_peak`, which read 62.04 uA at fast_hot and 105 C against 50.9 uA before the change. `bypass_cover` improved to 2.61 at slow_cold and -40 C (2.27 before), because NBF starts near its final level.

Attempt 2 widened the replica to 1/8 of `xmnb` (1.0/20) to lower the preset level. The peak at ss with low resistors and 105 C read 44.3 uA at 1.62 V and 57.2 uA at 1.98 V, and `startup_peak` at fast_hot and 105 C read 61.3 uA, so the level of the preset is not what sets the peak there.

The chains' current grows with the supply, because their gates sit at VSS. At 1.98 V and at fast_hot the sink is then stronger than at its final point during the approach, and the core overshoots on its own before the release. A preset that does not follow the supply, or one that ends before the core reaches the release threshold, is the next step. Note that the loop, psrr, noise, line, tc and iq benches and the mismatch runs were not run on either attempt.
