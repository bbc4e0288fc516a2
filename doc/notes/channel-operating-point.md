# Whole-channel operating point does not converge

With every block at transistor level, ngspice's Newton iteration, gmin stepping, source stepping and the transient operating point all failed at tt, after almost five minutes. The same channel with ideal bias sources converged in two seconds.

## Cause

The bias block holds two feedback loops (the VREF_D regulator and the VB_IN replica loop) whose high DC gain defeats the homotopies when the whole channel starts from zero. The block converged on its own bench because its loads are light.

## Fix

The channel benches include benches/nodeset.inc, which starts the solver from the bias block's own operating point at tt, and the sign-off runs use `rshunt=1e9 noopiter`. Every operating point then converges through dynamic gmin stepping in about two seconds. The guesses hold no node, so a wrong one costs time, not accuracy. A bias block that starts without them is still wanted, because a product's bias must not rely on a simulator hint.
