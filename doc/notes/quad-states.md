# Quadrature error over all states

The quad bench judged both bands at state 0 of the 28 GHz table, while the input pairs' collectors, and their Cbc with them, move with the code, so the I and Q taps see a load that depends on the state. The sweep already solves every state of both bands at every corner, so its ac now also reads the phase at the four input-pair bases and writes the signed error (phase of Q less phase of I, less 90 degrees) into sweep.csv beside the gains.

## Figures on the design as it stood

The following table gives the signed range of the error over the 32 states of each band's own table, without mismatch, from `signoff sim signoff/halquad.toml sweep_phase --corner C --samples 0` on the design before the DAC and hold changes (schematic blocks, core extracted, capacitance only). The state is given in parentheses.

| Corner | Band, GHz | Smallest | Largest | Worst magnitude | State 0 |
|---|---|---|---|---|---|
| tt | 28 | -0.08 (8) | +2.38 (15) | 2.38 (15) | +2.01 |
| tt | 39 | +0.51 (7) | +0.97 (15) | 0.97 (15) | +0.91 |
| slow_cold | 28 | +0.18 (8) | +3.41 (15) | 3.41 (15) | +2.86 |
| slow_cold | 39 | -2.01 (7) | -1.55 (15) | 2.01 (7) | -1.62 |
| slow_hot | 28 | +0.65 (8) | +2.86 (15) | 2.86 (15) | +2.52 |
| slow_hot | 39 | -1.35 (9) | -1.28 (1) | 1.35 (9) | -1.29 |
| fast_cold | 28 | -1.83 (8) | +0.39 (15) | 1.83 (8) | +0.07 |
| fast_cold | 39 | +1.19 (7) | +2.15 (15) | 2.15 (15) | +2.01 |
| fast_hot | 28 | -2.20 (8) | -0.37 (15) | 2.20 (8) | -0.62 |
| fast_hot | 39 | +1.46 (7) | +1.95 (15) | 1.95 (15) | +1.88 |

At 28 GHz the range runs from state 8 to state 15 at every corner. It straddles zero at tt and fast_cold, and the worst magnitude sits at state 15 at tt and the slow corners but at state 8 at the fast ones. At 39 GHz the range is narrow, 0.08 to 0.96 degrees wide, with its ends at states 7 and 15 except at slow_hot, where it is flattest. The worst state at slow_cold is 15 at 28 GHz, 3.41 degrees against 2.86 at state 0, and 7 at 39 GHz, 2.01 degrees.

## Committed states

A mismatch draw shifts every state's error about the same way, so a sample's worst state is one of the two ends of the signed range, whichever lies on the side of the shift. The quad bench therefore reads both ends of each band: states 15 and 8 at 28 GHz and states 15 and 7 at 39 GHz (benches/quad_states.inc). Both ends are the nominal worst at some corner at 28 GHz, and at 39 GHz state 7 is the worst at slow_cold, so neither end can be left out. At slow_hot the 39 GHz worst, state 9, lies 0.01 degree above state 7.

The sweep's post script prints the worst magnitude over all states with its state (quad_worst_*), the ends of the signed range, and the gap between the worst and the largest at the committed states (quad_gap_*). The own rows quad_states_28 and quad_states_39 hold the worst to 4 degrees at every corner, and quad_gap_28 and quad_gap_39 hold the gap to 0.25 degree, so a change that moves the worst state fails until benches/quad_states.inc follows. Each committed state costs one operating point a quad sample, so the quad bench now takes four operating points a run instead of one.

## Sign-off figures

In the timed sign-off run of 2026-12-21 (README) the worst over all states is 3.41 degrees at 28 GHz (slow_cold, state 15) and 2.15 degrees at 39 GHz (fast_cold, state 15), and the gap is 0 at every corner but slow_hot at 39 GHz (0.010 degree). Judged at both committed states, quad_28 reads 7.90 degrees at slow_cold (44 of 150 samples over 4 degrees) against 7.34 at state 0 before, and quad_39 6.69 degrees (6 of 150) against 6.23. Most of that move is the committed states: the quad bench at states 15 and 8 on the design before the DAC and hold changes gives 7.88 and 6.66 degrees at slow_cold (`signoff sim signoff/halquad.toml quad --corner slow_cold --samples 30`). The rest comes from the samples themselves, which move by up to 0.2 degree one by one, because the rebuilt DACs have other MOS instances and the fixed seeds then draw other values for the devices that follow them in the netlist.
