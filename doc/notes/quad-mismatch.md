# Quadrature error under mismatch exceeds 4 degrees

The quad bench at tt with 30 fixed-seed mismatch samples gave a worst error of 5.9 degrees at 28 GHz and 3.4 degrees at 39 GHz, against 4 degrees. Without mismatch the error is 1.87 and 1.35 degrees. Two samples (seeds 23 and 30) did not converge.

## Cause

Runs with mismatch switched on block by block (the kit's mm_ok instance parameter, eight seeds, tt) showed that the input pairs in hq_core set the spread, about 0.9 degrees rms at 28 GHz. Mismatch in the buffer, bias block, modulators and DACs moved the error by less than 0.1 degree, resistors by about 0.4 degree and capacitors by about 0.1 degree. The kit draws a 10 % area sigma for every npn13G2 instance whatever its Nx, so an input pair's base capacitance mismatches in absolute terms by the square root of its instance count times one instance's share. Each filter tap carries eight Nx1 instances behind a 200 ohm, resonant source.

The two samples that fail to converge send an HBT temperature node to NaN during gmin stepping. They converge with self-heating turned off, with a 1 Mohm rshunt or with a 20 ns transient operating point, but none of these is a sound fix.

## Attempts

The following were run on core-only mismatch with the same eight seeds.

| Attempt | Worst of eight at 28 GHz | Worst of eight at 39 GHz |
|---|---|---|
| design as built | 3.01 | 2.13 |
| filter at 150 ohm, 450 pH shunts | 2.43 | 2.37 |
| filter at 100 ohm, 350 pH shunts | 2.00 | 2.52 |
| 57 ohm ballasts | 2.22 | 2.36 |
| eight Nx1 instances a side (full HBT mismatch) | 5.75 | 1.76 |

None halves the spread, and the lower filter impedances and heavier ballasts cost 2 to 3 dB of gain that the 39 GHz mean gain cannot spare. The rows quad_28 and quad_39 stay pending. The gmin option was raised to 1e-10, which brought one of the three non-converging samples back.

## Fix

Not found yet. The nominal error of a two-stage filter with corner-robust poles is near 1.9 degrees, which leaves about 2 degrees for mismatch over 150 samples, so the spread must fall to about 0.7 degree rms. Candidates for the next round are bootstrapping the pairs' input capacitance, and a third filter stage with its loss recovered in the buffer.
