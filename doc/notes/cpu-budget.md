# Sign-off CPU time

The sign-off's runs, both configurations together, must add up to at most 150 CPU minutes, so that CI lands within 120 minutes on a 2-core machine, and no run may take more than half of its time-out at its slowest corner on a quiet core. No bench's minutes is raised and no patience is set to meet this.

## Ledger

The following table gives each bench's runs, operating points and CPU seconds in two timed runs of `signoff run signoff/halquad.toml` and `signoff run signoff/hq_core.toml`, each alone on an 8-core machine. Before is the run of 2026-12-20 on the design with the ordered start-up; after is the run of 2026-12-21 with the HOLD latch, the rebuilt DACs and the quad bench at four states. A bench's seconds are the summed wall times of its run folders, each one ngspice on its own core, which add up to the measured CPU time within 3 %. Operating points are counted from the runs' logs (one gmin stepping each).

| Bench | Runs | Operating points | CPU s, before | CPU s, after |
|---|---|---|---|---|
| sweep | 5 | 960 | 7 158 | 1 735 |
| cross | 5 | 640 | 4 087 | 1 126 |
| quad | 155 | 155 before, 620 after | 1 390 | 1 156 |
| sweep_phase | 4 | 256 | 1 531 | 320 |
| model | 5 | 190 | 1 259 | 337 |
| power | 5 | 5, then a 100 ns transient | 438 | 198 |
| headroom | 5 | 10, then a transient | 442 | 176 |
| bias | 5 | 30 | 299 | 78 |
| p1db | 1 | 1, then a transient | 157 | 61 |
| three planted faults | 11 | | 286 | 149 |
| halquad, measured by /usr/bin/time | | | 17 205 | 5 353 |
| hq_core, measured by /usr/bin/time | | | 125 | 49 |
| both configurations | | | 17 330 (289 min) | 5 402 (90.0 min) |

The whole of it took 785 s of wall time on 8 cores, and hq_core 16 s.

## Run with the dips bench

The sign-off of the commit that adds the readings with currents and the dips bench was timed in the same way on 2026-12-21: 8 257 s for halquad (1 222 s of wall time) and 89 s for hq_core, 139.1 minutes. The design did not change, but every bench ran 37 to 75 % longer than in the run above on the same kind of machine with nothing beside it, so the machine was slower. The following table gives the run folders' seconds.

| Bench | Runs | CPU s |
|---|---|---|
| sweep | 5 | 2 379 |
| cross | 5 | 1 630 |
| quad | 155 | 1 867 |
| sweep_phase | 4 | 561 |
| power, with every device current saved | 5 | 295 |
| headroom | 5 | 239 |
| dips, 100 ps largest step | 2 | 238 |
| p1db | 1 | 97 |

The power bench's run time does not move with savecurrents (50 s at fast_cold with and without it, on one core); its raw file grows from 58 to 96 MB. The dips bench with its committed 50 ps step takes 257 s at fast_cold and 231 s at fast_hot, so the sign-off as committed takes about 143 minutes on this machine. The longest run was the sweep at fast_hot, 613 s against 45 minutes.

The start-up rebuilt as logic (doc/notes/startup-order.md) cost one operating point of the power bench's netlist 854 iterations at slow_hot against 400 for the landed design, 642 against 514 at tt and 830 against 408 at fast_cold, and failed gmin stepping at slow_cold, which the transient operating point then stood in for at 11 137 iterations. That and not the iteration count kept it from landing.

## Room left

On the machine of the second run about 7 minutes are left under 150, and each state that the quad bench adds costs one operating point in each of its 155 runs, about 470 s there. On the machine of the first run 60 minutes were left, and the dips bench takes about 5 of them.

## Longest runs

The sweep at fast_hot took 432 s against its 45-minute time-out (16 %), and the cross bench at fast_hot 264 s against 30 minutes (15 %). Before, the cross bench at slow_hot took 13.6 to 23.3 minutes and the hot sweeps ran into their time-out on a busy machine. The sweep took 311 to 432 s and the cross bench 202 to 264 s over the five corners.

## Operating point

The operating point is the cost: the sweep solves three a state (one for the ac and one for each beam's .noise, which ngspice's analyses do not share) and the cross bench one a state. The following table gives the Newton iterations and CPU seconds of sixteen operating points a corner, the sweep's codes at states 0, 4, 8, 12, 15, 20, 25 and 31 of both bands, on one-op decks cut from the sweep bench's run deck (measurement only, four at a time on the 8-core machine). The total is over all five corners.

| Design | tt, iterations | tt, CPU s | slow_hot, iterations | slow_hot, CPU s | five corners, iterations |
|---|---|---|---|---|---|
| ordered start-up, first DAC | 11 390 | 39.0 | 17 064 | 71.6 | 98 382 |
| HOLD latch alone | 8 049 | 29.8 | 8 066 | 30.6 | 38 126 |
| DAC rebuild alone | 8 876 | 23.5 | 10 921 | 30.1 | 60 395 |
| both, as signed off | 8 448 | 22.0 | 6 444 | 18.4 | 36 874 |

An iteration costs 3.4 ms at tt on the first DAC and 2.6 ms on the rebuilt one: the channel has 330 MOS instances against 471 (doc/notes/dac-steering.md). The latch takes out most of the iterations. HOLD was set at DC by a 10 uA pull-up against the series pull-down of the timer and the comparator, and gmin stepping, which starts with every node near ground and wakes the circuit much as a power-up does, passed through the held state on its way. Forcing HOLD to 0 V in a one-op deck gave the same count as the latch, and so did forcing all three holds, so HOLDB and the buffer tail's short were left as they were. The first DAC's fast_hot count (46 109) was its worst, and the rebuilt DAC alone brings it to 7 200.

## Attempts

| Attempt | Change | Figure | Kept |
|---|---|---|---|
| 1 | A .nodeset of every channel node, written from the operating point at tt, with the first Newton attempt switched back on | The same codes: 12 iterations at tt and 16 at slow_hot instead of 560 and 990. Any other code: the first attempt diverges (the HBT model's temperature limiter receives NaN), and gmin stepping follows with its full count plus the 100 lost iterations. | no |
| 2 | itl2 = 20. It does not cap a gmin step, because ngspice raises any per-step limit under 100 to 100; a step of at most 5 iterations lets the next gmin change grow and one of more than 15 makes it shrink, so the stepping slows down sooner | One operating point: 559 to 342 iterations at tt, 892 to 391 at slow_hot, 561 to 317 at fast_hot, 563 to 386 at slow_cold; the same figures to the printed digit. itl2 = 10 or 7 fails steps and costs far more; 18, 25 and 30 cost more than 20. | yes |
| 3 | Power bench: largest step 50 ps | 359 s to 90 s at tt; power 122.7265 mW both ways | yes |
| 4 | p1db bench: transient step 1/32 of a period | stalled at the -16 dBm level | no |
| 5 | p1db bench on the deck of make p1db, 13 levels | 172 s against 1 044 s at tt; ip1db_28 -17.51 against -17.52 dBm | yes |
| 6 | gminfactor = 5 | single points 5 % fewer iterations, but no gain over a sweep | no |
| 7 | HOLD's weak DC state replaced: a second, slower timer that pulls HOLD down about 60 ns after the mirror starts | 293 iterations an operating point at tt, the best of all, but the timer still charges its 2 pF at 90 to 100 ns and adds 0.07 mW to the power bench's reading | no |
| 8 | HOLD driven by a CMOS NAND of the timer and the comparator | 6 834 to 19 441 iterations a corner, worse than before at four corners: HOLD still changes state on the way | no |
| 9 | A latch on HOLD with a 4 x 0.5 um keeper | 35 436 iterations over five corners; a VCC dip to 1.2 V no longer re-armed HOLD (design review C1) | replaced by 10 |
| 10 | The same latch with a 1 x 8 um keeper, which gives way in a dip | 37 173 iterations over five corners with the first cut of the rebuilt DAC; power bench rows within 0.02 mW and 0.01 V | yes |
| 11 | The DACs rebuilt from 99 to 63 instances each, same weights | 2.6 ms an iteration against 3.4 ms at tt | yes |
| 12 | The quadrature of every state from the sweep's ac, and four committed states in the quad bench | quad bench 1 156 s for 620 operating points, against 1 390 s for 155 | yes |

Runs: the timed sign-off runs named above; one-op and sixteen-op decks cut from `signoff sim signoff/halquad.toml quad` and `sweep_phase` at each corner, run with the sign-off's start-up file; attempts 1 to 6 as recorded before (other runs beside them).

## Not done

The sweep keeps its two .noise runs at every state, so every beam and band is judged at its worst state without a bound. A nodeset of each state's operating point would make the noise runs nearly free (attempt 1), but ngspice's control language cannot set a nodeset in the loaded circuit: wrnodev writes the node voltages of a stopped transient as .ic lines, and a nodeset file can only be read by loading the whole circuit again. Noise at fewer states would need a bound at the skipped states that an own row can check. Neither was needed once the operating point was cheaper; the noise runs are two thirds of the sweep's 1 735 s.
