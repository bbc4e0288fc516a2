# Mean gain and noise figure at 39 GHz, slow_hot

gain_mean_39 must be at least -3 dB and nf_39 at most 15 dB at every corner. Both miss at slow_hot only. At tt the channel gives +0.8 dB and 12.2 dB at 39 GHz.

## Where the gain goes

One state (beam A, state 0 of the 28 GHz table) taken apart at 39 GHz, schematic except the extracted core, 550 pH shunts:

| Stage | tt | slow_hot |
|---|---|---|
| buffer, pins to filter input | +4.4 dB | +2.7 dB |
| filter with shunts, input to taps | -7.8 dB | -8.9 dB |
| modulator, taps to load | +1.7 dB | -0.1 dB |

The filter loses almost 8 dB at 39 GHz even at tt, against the plan's 4.5 dB, and the slow_hot corner takes a further 4.7 dB from the three stages together.

## Attempts

| Attempt | Change | gain_mean_39, slow_hot | nf_39, slow_hot | Side effect |
|---|---|---|---|---|
| 1 (first cut) | fixed tails, combiner bases on VCC | -4.70 dB | 17.5 dB | |
| 2 | modulator tails and DACs at 2 Iref - Vbe/R (+20 % at slow_hot), self-heating on, VB_CB below VCC | -5.36 dB | 18.5 dB | |
| 3 | buffer tail on a Widlar PTAT cell (+6 % at slow_hot), shunts 550 to 470 pH | -4.15 dB (26 of 32 states) | 17.6 dB | nf_28 at slow_hot rises to 15.2 dB and fails; the shunts went back to 550 pH |

All three are schematic runs of `signoff sim signoff/halquad.toml sweep --corner slow_hot`, the third with the drawn core extracted. The rows stay pending. What is left is the filter's own loss at 39 GHz, which the quadrature budget also constrains.
