# Whole-channel operating point

The first cut needed starting guesses on the RF stack and ran its input pairs, quads and combiners without self-heating, and still left 48 of 150 quadrature samples and one sweep sample without an operating point. Each failure cost a full homotopy, and the sign-off took about 75 minutes on 8 cores.

## Cause

Three things were found by taking the channel apart at tt.

| Run | Result |
|---|---|
| one npn13G2 biased from VCC through 20 kohm | plain Newton fails in 100 iterations; gmin stepping converges in 266 |
| the same with the kit's card less any one of ibei, nei, ikf, vo or avc2 | Newton converges in 10 to 24 iterations |
| the channel with the bias block and the DACs replaced by ideal sources | Newton converges in 32 iterations |
| ideal bias sources with the real DACs | every homotopy fails: the DAC diode loads hang from a stiff VREF_D |
| the first-cut bias block in the channel | gmin stepping fails without guesses at tt and fast_cold |

So the kit's card itself needs gmin stepping for every operating point, and the first cut's bias loops (the VREF_D regulator driven from VCC - d and the replica loops) defeated it.

## Fix

The bias block was rebuilt so that every level is set open loop from IREF, a Vbe stack and ratios of rppd, with only the base-current helper, the VREF_D regulator and the VB_IN replica loop left closed. The regulator limits the current the diode loads can draw during the homotopy. With self-heating on in every device and no guesses, the channel converges by gmin stepping at all five corners and in all 30 quadrature samples at tt and slow_cold, about 2.5 s an operating point.

Benches run with `noopiter`, because the plain Newton pass never converges with this card, and with `strict_errorhandling`, so a deck stops at its first failed analysis instead of retrying every state. benches/nodeset.inc is gone.

## Still fragile

In one deck, a second operating point after a wide ac sweep and an `alter` of an injection source failed where the first had converged, with `reset` too. The loop bench therefore runs each injection in a fresh ngspice (tools/loopgain.py).
