# Sign-off CPU time

The sign-off's runs must add up to at most 150 CPU minutes, so that CI lands within 120 minutes on a 2-core machine. With the rebuilt bias block every corner and sample converged, but the runs still took about 200 CPU minutes: the sweep at slow_hot alone took 30 to 34 minutes, and the power bench about 6 minutes a corner.

## Cause

Every operating point of the channel goes to dynamic gmin stepping: the kit's npn13G2 card does not converge by plain Newton from a cold start. One operating point takes about 560 Newton iterations at tt and 900 at slow_hot, 3 to 10 s on one core, depending on the corner and on the runs beside it. The sweep solves 192 of them a corner (one ac and two noise analyses a state, each with its own operating point), the cross bench 128.

The power bench ran its 100 ns power-up transient with the default largest step, tstep = 10 ps, so about 10 000 time points even where nothing moves.

## Attempts

| Attempt | Change | Figure | Kept |
|---|---|---|---|
| 1 | A .nodeset of every channel node, written from the operating point at tt, with the first Newton attempt switched back on | The same codes: 12 iterations at tt and 16 at slow_hot instead of 560 and 990. Any other code: the first attempt diverges (the HBT model's temperature limiter receives NaN), and gmin stepping follows with its full count plus the 100 lost iterations. A guess of the bias nodes only, or without the DAC and modulator nodes, fails the same way. | no |
| 2 | itl2 = 20: a gmin step gives up after 20 Newton iterations instead of stalling, and dynamic gmin stepping retries with a smaller change | One operating point: 559 to 342 iterations at tt, 892 to 391 at slow_hot, 561 to 317 at fast_hot, 563 to 386 at slow_cold. The cross bench at tt: 491 s, against about 950 s estimated from the progress of the run without the limit, which was not kept to its end; the gains of the states both runs had written agree to 1e-15. The sweep at slow_hot: 644 s against 30 to 34 minutes, the same figures to the printed digit. 30 quad samples at fast_hot and at slow_hot all converge, 200 s each. itl2 = 10 or 7 fails steps and costs far more; 18, 25 and 30 cost more than 20. | yes |
| 3 | Power bench: largest step 50 ps, a two-hundredth of the fastest bias loop's period | 359 s to 90 s at tt; power 122.7265 mW both ways, settles 0.6493 to 0.6475 mV. slow_hot: settles 9.910 mV against 9.933 mV. | yes |
| 4 | p1db bench: transient step 1/32 instead of 1/64 of a period | 35 s a level against about 54 s for the first 13 levels, then no progress for 17 minutes at the -16 dBm level; stopped | no |
| 5 | p1db bench on the deck of make p1db: 13 levels held 5 to 8 periods instead of 18 held 21, step still 1/64 of a period (doc/notes/p1db-all-states.md) | 172 s against 1044 s at tt; ip1db_28 -17.51 against -17.52 dBm | yes |
| 6 | gmin stepping with gminfactor = 5 instead of the default | One operating point a corner: 528 to 920 iterations against 557 to 1157 with the rebuilt bias block; the sweep bench at slow_hot wrote 77 rows against 79 for the default in the same time, so the gain of single points did not carry over a sweep | no |

Runs: one-op decks cut from `signoff sim signoff/halquad.toml quad` at each corner, with codes altered before the op; `signoff sim signoff/halquad.toml cross --corner tt`, `sweep --corner slow_hot`, `power --corner tt` and `--corner slow_hot`, `quad --samples 30` at fast_hot and slow_hot, each on one core with other runs beside it. The p1db run of attempt 4 was `signoff sim signoff/halquad.toml p1db --corner tt` with the changed step. Attempt 6 used one-op decks cut from the power bench at each corner, and two runs of `signoff sim ... sweep --corner slow_hot` side by side, one with a copy of the configuration that set gminfactor = 5; both were stopped after about 15 minutes.

## Where it stands

`signoff run signoff/halquad.toml` with attempts 2, 3 and 5, the model bench and the rebuilt bias block, timed with `/usr/bin/time` alone on an 8-core machine on 2026-12-20: 2563 s of wall time, 17 132 s of user and 73 s of system CPU time (287 minutes). The benches' run folders give the split of the wall time of their runs, which ran one ngspice each: sweep 7 158 s, cross 4 087 s, sweep_phase 1 531 s, quad 1 390 s (155 runs), model 1 259 s, headroom 442 s, power 438 s, bias 299 s, p1db 157 s, and the three fault entries 286 s of wall time in all.

Single operating points on the same machine, one thread, no other load, at the five corners: the rebuilt bias block needs 557 to 1157 Newton iterations (1157 at slow_hot) against 442 to 609 for the bias block before its rebuild, with the same channel otherwise. The count does not follow the circuit in any simple way: taking the start-up order out again gave 2307 iterations at slow_hot, and taking the cascodes out 1443. One iteration costs 8 to 10 ms. The earlier figure of 110 minutes came from another machine; the bias block before its rebuild would take about 4.1 s an operating point here at tt against 5.0 s now.

cpu_budget stays in signoff/pending. The largest costs are the sweep's three operating points a state (one for the ac and one for each beam's noise, which ngspice's analyses do not share) and the cross bench's 128.
