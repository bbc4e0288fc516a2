# Input P1dB over all states

`make p1db` measures the input 1 dB compression point of both beams at every one of the 32 states, at 28 and at 39 GHz, at tt. Both beams are set to the same state and read in one stepped-amplitude transient (benches/p1db_states.sp, run through benches/records.toml), so the record takes 64 runs. The buffer, modulators, DACs and bias are schematic transistors and hq_core is its extraction with capacitance only. tools/p1db_table.py writes results/p1db.txt from the run folders and lists every run or beam that failed. With three runs at a time on the shared 8-core machine, `make p1db` took 4562 s of wall time and 13 064 s of user CPU time on 2026-12-20, and no run failed.

## 1. Step plan

The first CI bench (benches/p1db.sp, since removed) held 18 levels for 21 periods each and cost about 1000 s of CPU time, too much for 64 runs. The record's deck keeps the tran step at 1/64 of a period and cuts the plan to two small-signal reference levels and 1 dB steps from -22 to -12 dBm. Each step ends with a one-period window, which the post script checks against the period before it (0.05 dB).

The periods held at each step are given below.

| Band | -40 dBm (from rest) | -37 dBm | -22 dBm (after a 15 dB jump) | -21 to -12 dBm | Periods in all |
|---|---|---|---|---|---|
| 28 GHz | 8 | 6 | 8 | 5 | 72 |
| 39 GHz | 10 | 8 | 10 | 7 | 98 |

The holds come from the gain of every single period through the CI bench's 21-period steps at 28 GHz and through a 16-period reference run at 39 GHz. The output follows the source about one period late and then rings. At 28 GHz the fifth period of a 1 dB step is within 0.001 dB of the sixth. At 39 GHz the ringing lasts longer and alternates in sign, and a 2 dB step still moves by 0.004 dB in its seventh period.

## 2. Check against longer runs

The plan was run at state 0 in both bands and compared with runs that hold every level far longer. The figures are those of beam A.

| Run | Levels | Periods a step | ip1dB | Small-signal gain | CPU time |
|---|---|---|---|---|---|
| first CI bench p1db, 28 GHz | 18, 0.5 to 3 dB apart | 21 | -17.52 dBm | 7.413 dB | 1044 s |
| record plan, 28 GHz | 13 | as in section 1 | -17.51 dBm | 7.413 dB | 195 s |
| reference, 39 GHz | 9, 2 dB apart | 16 | -15.03 dBm | 3.099 dB | 349 s |
| record plan, 39 GHz | 13 | as in section 1 | -14.91 dBm | 3.099 dB | 265 s |

At 39 GHz the gains of the levels that both runs hold agree within 0.004 dB. The 0.12 dB between the two ip1dB figures is the interpolation across the reference's 2 dB steps, because the record's own waveforms reduced at the even levels only give -15.02 dBm. At 28 GHz the record's gains under compression lie up to 0.027 dB above the CI bench's (at -13 dBm). The gain drifts slowly downward while the channel stays in compression (0.008 dB over the last 15 periods of the CI bench's -13 dBm step), and the CI bench has spent about five times as long in compression when it reaches each level, which is the likely cause. The ip1dB figures still agree within 0.02 dB.

## 3. Problems met

The first attempt of the deck limited the saved vectors with `.save`. ngspice 45 then ended with a segmentation fault (signoff reports exit code -11) in `linearize`, after the whole transient had run. The deck saves every vector, as the CI bench does.

The state and band reach the deck as parameters of two dummy sources. ngspice reads a parameter such as 3.0 as 3.0000000000000004, so the deck's own check that the state is a whole number refused states 3, 6 and 7 on the first `make p1db`. The deck now rounds both values before it indexes the state table or picks the band, and refuses a value more than 1e-6 away from a whole number.

## 4. The CI bench

After this check the CI bench p1db, which feeds the stretch row ip1db_28, was moved to the record's deck: beam A's column at its default state 0 and 28 GHz (`p1db_post.py --output vouta`). It saves about 850 s of CPU time in every sign-off.
