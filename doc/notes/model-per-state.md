# Model against the transistors, state by state

The own row model_state_phase_28 holds the largest per-state phase difference between the model and beam A's transistor sweep at 28 GHz, with the mean offset removed, to 0.5 degree. The first full sign-off run with the row gave 0.59 degree at slow_cold (0.35 degree at tt).

## Cause

The differences followed the codes, not the corners: negative by up to 0.59 degree at the states where both cells sit at magnitudes 9 to 11, positive where one cell is near zero, and the same pattern at tt at about half the size. The model's load factor took the filter tap's load as linear in a quad's code magnitude, but the pull of the quad on its pair's collector, and so on the pair's Cbc at the tap, bends with code. The fit points sit at magnitudes 0, 4, 8, 12 and 15, so the line through them missed the middle codes.

## Fix

The load factor has a term in the square of the own code: 1 + own |x| + other |x_other| + own2 x^2, with x = c / 15. It is fitted from the same block runs, three complex unknowns a cell from ten equations, and the parameter file's version went to 2. An extra x^5 term in the cell's weight law was tried offline on the same run folders and reached 0.51 degree at slow_cold on its own; it was not taken.

| Corner | Before (deg) | With the square term (deg) |
|---|---|---|
| tt | 0.35 | 0.23 |
| slow_cold | 0.59 | 0.40 |
| slow_hot | 0.37 | 0.22 |
| fast_cold | 0.30 | 0.19 |
| fast_hot | 0.25 | 0.17 |

Runs: the model bench of `signoff run signoff/halquad.toml` for the first column, `signoff sim signoff/halquad.toml model --corner C` for the second (schematic blocks with the drawn core extracted for the transistors, the model in Icarus and Verilator). The model's levels now print at a floor of -99 dB, because the known-parameter test put exact array nulls in the output, whose rounding residue Icarus and Verilator printed differently.
