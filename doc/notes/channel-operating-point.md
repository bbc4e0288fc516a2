# Whole-channel operating point does not converge

With every block at transistor level, ngspice's Newton iteration, gmin stepping, source stepping and the transient operating point all failed at tt, after almost five minutes. The same channel with ideal bias sources converged in two seconds.

## Cause

Two mechanisms were found. First, the bias block's VREF_D regulator and VB_IN replica loop defeat the homotopies when the channel starts from zero. Second, the npn13G2 thermal node goes to NaN during gmin stepping ("The temperature limiting function received NaN"), which at fast_cold and in some mismatch samples also sinks the transient fallback. Turning off self-heating in hq_core or in hq_vm alone removed the second failure at tt, so it sits in the stacked input pairs and quads.

## Attempts

| Setting | Result |
|---|---|
| nodesets on the bias block's internal nodes (tt values) | tt converges in 2 s; slow_cold fails; 28 of 30 quad samples converge |
| no nodesets, gmin 1e-10 | slow_hot and fast_hot converge; tt and fast_cold fail |
| supply-relative nodesets on the RF stack | all five corners converge; 13 of 30 quad samples converge |
| transient operating point with a supply ramp (optran) | fails at tt with the same NaN |
| a stiffer IREF source (20 kohm Norton) | tt and fast_cold fail |
| self-heating off in every block, stack nodesets | 18 of 30 quad samples converge |
| self-heating off in hq_core and hq_vm, stack nodesets | all five corners converge in 2 to 5 s; 27 of 30 quad samples converge |

## Fix

The channel benches include benches/nodeset.inc, whose guesses place the RF stack relative to the supply, and the sign-off runs use `rshunt=1e9 gmin=1e-10 noopiter`. The input pairs, quads and combiners are instanced with selft=0, so every figure leaves out their self-heating, a rise of about 3 K at 0.8 mW per Nx1 device. Three quad mismatch samples (seeds 2, 12 and 16 in the trial) still fail at tt. In the full sign-off run the same setting left 48 of 150 quad samples unconverged (29 of 30 at fast_hot, 16 at slow_hot, 3 at tt) and one of three mismatch sweeps past its 30-minute limit. A bias block and stack that start without guesses, and the model's self-heating back on, are still wanted.
