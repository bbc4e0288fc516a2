# Quadrature spread at the filter taps: value changes fall short

The spread of the quadrature error under mismatch is set by the area draws of the input pairs acting against the filter's tap impedance. At slow_cold it is 1.83 degrees rms at 28 GHz and 1.36 degrees rms at 39 GHz over 30 seeds, twice the 0.9 degrees that the quadrature budget was built on. No change of values within the two-stage filter with shunt inductors meets the budget of 1.5 degrees nominal and 0.5 degrees rms, because the spread falls only about as fast as the signal at the taps. The best trade, a lower second stage, cuts the spread by about a quarter. hq_core and the shunts are unchanged, and quad_28 and quad_39 stay pending. A change of architecture is needed, and it is reviewed before it is built.

## 1. Study deck

The figures come from a study deck, not from the sign-off. It is the deck that the quad bench writes at each corner, with three changes:

- hq_bias is replaced by ideal sources at its nominal operating point at that corner (VB_IN, VB_BUF, VB_CAS, VREF_D and VCASN as voltages, the tail and DAC references as currents near 99 uA), so every sample converges.
- The kit's mismatch models are loaded, with mismatch switched off (mm_ok=0) in every device outside hq_core.
- Every node outside the core is given the nominal operating point as a nodeset.

Both beams sit at state 0 of the 28 GHz table, as in the quad bench, and seeds 1 to 30 are drawn. The error is the signed phase(Q) - phase(I) - 90 degrees of the differential tap voltages. The rms is the spread about the mean of the 30 samples. The gain is beam A's at state 0, from the input EMF to the 100 ohm load, and serves to compare attempts. The row gain_mean_39 takes the mean over 32 states.

The study deck was checked against the sign-off in two ways. Without mismatch it repeats the quad bench's errors at all five corners within 0.01 degree. With mismatch in every block but the bias block it gives a worst of 6.94 degrees at slow_cold and 28 GHz, where the sign-off run gave 6.9 degrees.

Note that the corner supply reaches the sign-off deck through .param lines at its end, after the testbench's own defaults. A deck cut from it runs at 3.3 V at every corner unless those lines are kept.

## 2. Where the spread comes from

The following table gives the spread at slow_cold with the draws of one device group in hq_core switched on at a time.

| Draws switched on | rms 28 GHz (deg) | rms 39 GHz (deg) |
|---|---|---|
| npn13G2 (input pairs) | 1.85 | 1.26 |
| rppd (filter and ballasts) | 0.26 | 0.35 |
| cap_cmim | 0.07 | 0.07 |
| all of hq_core | 1.83 | 1.36 |
| every block except hq_bias | 1.86 | 1.38 |

One femtofarad added to both I taps moves the error by 1.06 degrees at 28 GHz and 0.89 degree at 39 GHz. The differential tap impedance is 203 ohm (182 ohm real) at 28 GHz and 181 ohm (144 ohm real) at 39 GHz. The pairs' draws therefore act like 1.7 fF rms between the I and Q tap pairs, about 0.6 fF for each Nx1 instance.

The worst of 30 samples lies about 2.2 sigma above the nominal error (2.8 + 2.2 x 1.86 = 6.9 degrees at slow_cold). That is the usual excursion for 30 normal samples. The figure of 4.6 sigma in the budget came from the 0.9 degree rms, which was taken from eight samples.

Two smaller effects move the error that the rows see. With mismatch in every block, the mean of the 30 samples sits 0.46 degree above the nominal error at slow_cold and 28 GHz (3.23 against 2.77 degrees). With mismatch in hq_core alone the two agree within 0.2 degree. The tap quadrature also depends on the code state. At tt it is 1.78 degrees at state 0 and 0.96 degree with every code at zero. At state 0 the I and Q cells hold different codes, and their pairs' collectors sit 20 mV apart (1.554 and 1.534 V).

## 3. Attempts

Each attempt was run at all five corners without mismatch and with 30 seeds at slow_cold. The worst nominal error is the largest of the five corners. The gain change is taken at 39 GHz and slow_hot, the corner that binds gain_mean_39, against the design as built. The following table lists the attempts in the order tried.

| Attempt | Worst nominal 28 / 39 (deg) | rms 28 / 39, slow_cold (deg) | Worst of 30, slow_cold 28 / 39 (deg) | Gain tt 28 / 39 (dB) | Gain slow_hot 39 (dB) | Change (dB) |
|---|---|---|---|---|---|---|
| as built: 200 ohm, 31.2 and 18.7 fF, 550 pH, 22 ohm ballasts | 2.77 / 2.30 | 1.83 / 1.36 | 5.50 / 3.78 | +1.00 / -1.88 | -7.21 | 0 |
| (a) poles at 28.6 and 36.7 GHz: 27.8 and 21.7 fF, 500 pH (best of 75) | 2.24 / 2.47 | not run | not run | +0.31 / -1.19 | -6.54 | +0.67 |
| (b) ballasts 44 ohm | 2.52 / 2.37 | 1.36 / 1.47 | 4.58 / 3.89 | -1.24 / -2.36 | -7.57 | -0.36 |
| (b) ballasts 66 ohm | 2.35 / 2.37 | 1.09 / 1.54 | 4.08 / 4.05 | -3.14 / -2.92 | -8.01 | -0.80 |
| (b) ballasts 88 ohm | 2.24 / 2.35 | 0.93 / 1.58 | 3.76 / 4.18 | -4.73 / -3.53 | -8.47 | -1.26 |
| (c) 200 ohm, shunts 500 pH | 2.62 / 2.46 | 1.52 / 1.63 | 4.89 / 4.20 | -0.12 / -1.23 | -6.64 | +0.57 |
| (c) 150 ohm, 450 pH | 2.64 / 2.59 | 1.26 / 1.57 | 4.55 / 3.79 | -1.12 / -1.59 | -6.81 | +0.40 |
| (c) 150 ohm, 400 pH | 2.49 / 2.74 | 0.98 / 1.88 | 4.04 / 4.33 | -2.61 / -1.03 | -6.22 | +0.99 |
| (c) 100 ohm, 350 pH | 2.32 / 2.45 | 0.86 / 1.48 | 3.71 / 3.91 | -3.67 / -2.61 | -7.49 | -0.28 |
| (c) 100 ohm, 300 pH | 2.20 / 2.49 | 0.63 / 1.63 | 3.28 / 4.29 | -5.52 / -2.49 | -7.14 | +0.07 |
| (d) stage 2 at 100 ohm (37.4 fF), 450 pH | 2.47 / 2.21 | 1.30 / 1.10 | 4.42 / 3.23 | +0.64 / -2.19 | -7.15 | +0.06 |
| (d) stage 1 at 250 ohm, stage 2 at 100 ohm, 450 pH | 2.47 / 2.10 | 1.31 / 1.10 | 4.43 / 3.23 | +0.86 / -2.13 | -7.09 | +0.12 |
| (d) stage 2 at 100 ohm, 400 pH | 2.39 / 2.30 | 1.11 / 1.27 | 4.13 / 3.50 | -0.38 / -1.65 | -6.65 | +0.56 |
| (d) stage 2 at 70 ohm (53.5 fF), 400 pH | 2.36 / 2.18 | 1.05 / 0.89 | 3.98 / 2.79 | -0.11 / -3.25 | -8.03 | -0.82 |

At tt the spread was also run for four attempts. The design as built gave 1.69 / 1.29 degrees rms (worst 4.46 / 3.73), stage 2 at 100 ohm with 450 pH 1.23 / 1.01, stage 2 at 100 ohm with 400 pH 1.05 / 1.18, stage 2 at 70 ohm 1.02 / 0.81, and the 100 ohm filter with 300 pH 0.58 / 1.50 degrees.

Pole placement alone (a) was swept over five sizes of each capacitor, 0.25 um a side apart, and the shunt over 500, 550 and 600 pH. The nominal error spans about 3.5 degrees from the slow to the fast corners at each band in every variant, so a two-stage filter cannot hold it near zero at all five corners. The best variant is still 2.47 degrees at 39 GHz, slow_cold. That sweep ran at 3.3 V in every corner. The errors were checked to move by under 0.01 degree with the corner supply.

Heavier degeneration (b) lowers the 28 GHz spread but raises the 39 GHz spread, because the lighter load lifts the tap impedance near 39 GHz. It costs 2.2 to 5.7 dB at 28 GHz. A lower filter impedance (c) trades the spread for gain in the same way, and its shunts must move down to keep 39 GHz, so the 28 GHz tap gain falls by 2 to 6.5 dB. A lower second stage (d) gives the best trade. Stage 2 at 100 ohm cuts the spread by about a quarter at no gain cost at slow_hot, but nothing near the budget.

Over every attempt in (b) to (d), the rms at slow_cold divided by the linear gain stays between 1.3 and 1.9 degrees at 28 GHz and between 1.6 and 2.9 degrees at 39 GHz. At the gain of the design as built, 0.5 degree rms needs that figure near 0.5 at 28 GHz and 0.7 at 39 GHz, which a value change does not reach. Reaching 0.5 degree on this path costs 10 to 12 dB.

## 4. Architecture options

These options were tried in the study deck only. Each needs its own review, and none is in the design.

Buffered taps put one emitter follower per tap between the filter and the eight bases. The followers' bases take VB_IN plus one Vbe through the shunt centre taps. The figures below assume two Nx1 followers per tap at 0.65 mA in all, the 8.6 mW that is left under the power limit, with ideal tail sources and collectors on VCC. A real follower needs a collector node that keeps its Vce under 1.5 V, and these ran at 1.9 to 2.4 V. The shunts move to 850 pH because the taps lose most of their capacitance.

| Buffered taps, 850 pH | Value |
|---|---|
| worst nominal error 28 / 39 GHz, five corners | 2.07 / 2.10 deg |
| rms 28 / 39 GHz, slow_cold, all draws | 1.09 / 1.20 deg |
| of which input pairs alone | 0.71 / 1.04 deg |
| of which followers alone | 0.52 / 0.31 deg |
| of which rppd alone | 0.45 / 0.27 deg |
| gain tt 28 / 39 GHz | +0.43 / +2.36 dB |
| gain slow_hot 39 GHz | -3.48 dB (+3.7 dB on the design as built) |

The followers give back about 3.7 dB at 39 GHz and cut the pairs' part of the spread at 28 GHz from 1.85 to 0.71 degree. At 39 GHz the follower's output impedance turns inductive (the tap resistance and rb divided by beta) and peaks with the eight bases, so the pairs still give 1.04 degrees there. One Nx2 follower per tap behaves the same (1.03 / 1.28 degrees). Two Nx2 per tap peak harder (0.81 / 2.67 degrees). Each Nx1 follower's 28.5 ohm emitter resistance draws 10 % too. Meeting 0.5 degree with followers needs an output impedance near 25 ohm without peaking at 39 GHz, which takes several times the current left in the power budget, and bigger filter resistors to bring the rppd part under 0.2 degree.

A third stage at 200 ohm (poles 22, 31 and 44 GHz, 450 pH) holds the nominal error under 0.95 degree at every corner and both bands. It costs 5.2 to 6.0 dB at 28 GHz and 1.8 to 1.9 dB at 39 GHz (-9.10 dB at slow_hot). Its spread at slow_cold is 1.30 / 2.14 degrees rms, worse at 39 GHz than the design as built. A third stage therefore fixes the nominal part of the budget and not the spread.

## 5. Status

quad_28 and quad_39 stay pending. With the measured spread, the worst of 30 samples at each corner can be expected near |nominal| + 2.2 sigma. A budget built on that would allow about 1 degree nominal with 1.2 degrees rms, or 1.5 degrees nominal with 1 degree rms, with about 0.3 degree left for the samples' mean shift. No attempt reaches either pair at both bands. Stage 2 at 100 ohm with 400 pH comes closest among value changes (2.39 degrees nominal, 1.11 / 1.27 degrees rms, worst 4.13 degrees at slow_cold). The followers combined with a lower second stage were not tried.
