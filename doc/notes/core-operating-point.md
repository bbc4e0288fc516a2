# Core bench operating point fails with noopiter

The first run of benches/core.sp on the extracted core at tt stopped without an operating point after 3.7 minutes. Its log reads "The temperature limiting function received NaN", then "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed", "Warning: source stepping failed" and "Error: Transient op failed, timestep too small". The same bench converged on the schematic core in 10 s.

## Cause

The extracted npn13G2 instances carry the kit's default self-heating, while the schematic core has selft=0. With the channel's options (`rshunt=1e9 gmin=1e-10 noopiter`) the first pass is gmin stepping, and there the thermal node of the core's HBTs goes to NaN. The schematic core with self-heating turned back on converged with noopiter, and so did the channel's quad bench on the extracted core at tt, so the failure depends on small differences in the matrix, here the bench's zero-volt collector sources.

## Fix

signoff/hq_core.toml runs without noopiter. The first Newton pass then meets the NaN and dynamic gmin stepping completes, at all five corners, in about 10 s each. Nothing else was changed, and the channel's configuration keeps noopiter. The fragility is that of the first cut's operating point, now with self-heating in the input pairs, and it remains to be fixed in the bias block and stack.
