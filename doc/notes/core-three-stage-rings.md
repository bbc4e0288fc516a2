# Three-stage filter drawn with the wrong corner nodes

A trial with a third filter stage added to a copy of spice/hq_core.sp passed DRC but failed LVS: 6 capacitors and 39 resistors in the layout against 12 and 44 in the schematic, with the stage-1 outputs unmatched.

## Cause

Each ring was drawn with side k holding phase k. A ring whose outputs lie at the corners holds phase k's output at corner k, but the ring outside it, whose outputs lie at the mid sides, holds phase k-1's input at corner k. The two rings therefore put different nodes on the same corner, and the links between rings joined the wrong nets. With two stages the rings meet only at their mid sides, so the fault did not show.

## Fix

A ring with its outputs at the corners is now drawn one phase back for every such ring outside it. The three-stage trial then passed DRC and LVS; the two-stage core is unchanged.
