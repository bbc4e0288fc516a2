# Channel benches: ngspice control-language traps

The first sweep and characterisation runs produced gains near 1e-18 and an ac analysis at a default frequency. None of these was a circuit fault.

## Causes and fixes

| Symptom | Cause | Fix |
|---|---|---|
| gains near 1e-18 in every row | `if $beam eq A` compares vectors, so `A` was read as a missing vector and no output node was chosen | loop words are numbers, and labels are set in the branches |
| ac at a default frequency | `set freq = "$band"e9` does not expand to 28e9 | the frequency is computed with `let` and copied into a variable |
| a stray file and wrong sign bits | `<` inside `let` is output redirection | comparisons use `lt` and `gt` |
| vectors missing after an analysis | `let` vectors live in the plot that was current, which changes with each analysis | tables sit in the const plot and values cross analyses in `set` variables |
| the power-up run started fully biased | ngspice solves the t = 0 operating point with a source's dc value, not its waveform at zero | the ramped sources' dc values follow the ramp parameter |
| the power-up run stopped at its first step | the HBT model cannot take its first time step while a supply moves at t = 0 | the ramp starts at 0.1 ns and IREF ramps with the supplies |
| `.meas` results invisible in `.control` | batch `.meas` results are not control vectors | the power bench measures with `meas` inside `.control` |
