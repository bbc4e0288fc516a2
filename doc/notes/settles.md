# Settling after power-up

The row settles asks that every output pin, tail node and bias node move by at most 1 mV peak to peak in the last 5 ns of the power bench's 100 ns run, which starts from a dead circuit and kicks the input at 50 ns. The bias block as it stood before this work met it at tt and fast_cold only (9.9 mV at slow_hot, 4.8 mV at slow_cold, 2.0 mV at fast_hot). The earlier version of this note blamed a slow last approach of VREF_D. The waveforms show a large-signal start-up instead.

## What the waveforms showed

The power bench was rerun with every node voltage written out (schematic blocks with the drawn core extracted, no mismatch). At fast_hot:

| Time | Event |
|---|---|
| 8 to 12 ns | the mirror output device Xqo1 turns on with its collector on the PMOS reference diode, at Vce 3.0 V |
| 0 to 15 ns | VB_CAS sits at VCC (its 2 pF returns to VCC and its pull-down comes from the Vt ln(8) cell, which starts at 12 ns) |
| 15 to 32 ns | the buffer pair conducts at Vce up to 2.7 V while VB_CAS comes down |
| 2 to 20 ns | VB_IN follows the replica loop's VCC half-capacitor up to 0.8 V, then sags to 0.69 V at 20 ns when the follower's sink arrives before the replica current |
| 19 ns | VREF_D overshoots to 2.71 V: the pass device is on before the error amplifier has its tail current |
| 47.5 ns | VREF_D has fallen to 2.31 V under the DAC currents, which ramp from 20 to 60 ns, and every quad device conducts at 1.52 to 1.65 V from 39 to 61 ns |
| 85 ns | VREF_D is back at 2.626 V, climbing at 12 mV/ns |
| 95 to 100 ns | the DAC reference lines IDAC still rise by 2.0 mV |

At slow_hot the error amplifier's tail node sat at 0.21 to 0.26 V, because its NMOS inputs took VB_IN (1.15 V) and the sense node near it, so the amplifier had little tail current. VREF_D was 2.24 V at 47.5 ns, 2.52 V at 70 ns and still 10 mV short at 95 to 100 ns. A precharge of VREF_D would have been pulled down by the DAC currents in the same way.

## Fix

The bias block now brings its levels up in an order (doc/notes/startup-order.md). The parts that act on settling:

- The reference starts from IREF within about 10 ns: 0.2 pF on the helper node instead of 0.6 pF, and every mirror output starts together from the PMOS reference line.
- VB_IN's reference VB_INR comes from a lightly loaded replica loop. The error amplifier compares VREF_D's chain with VB_INR plus a diode, so both its inputs sit near 1.9 V and its tail keeps its current at slow_hot. The tail is 200 uA with a 3.8 pF Miller capacitor, which keeps the loop's unity-gain frequency and doubles the slew rate, and it gets 100 uA more while HOLD is up.
- VB_IN and VB_BUF have followers of their own. The buffer starts as soon as VB_INR is set, so its devices have warmed up by 95 ns.
- Each DAC reference diode runs at 200 uA instead of 100 uA, so IDAC settles about twice as fast. The units are unchanged.

## Attempts

| Attempt | Change | settles, worst corner |
|---|---|---|
| 1 (first cut) | VREF_D = VCC - d, 0.9 pF Miller capacitor | 2.09 mV, slow_hot |
| 2 | VREF_D referenced to ground, 2.7 pF Miller capacitor | 9.9 mV, slow_hot |
| 3 | error-amplifier tail at 300 uA | 2.9 mV, slow_hot; loop margin 44.7 degrees at fast_cold, undone |
| 4 | start-up order with VB_IN held until VREF_D is within 0.1 V, one follower for VB_IN and VB_BUF | 12.9 mV at slow_cold: VB_IN and VB_BUF released near 70 ns, and the buffer's tail node still drifting as its devices warm |
| 5 | VB_BUF on a follower of its own, released by the timer alone | 0.72 mV at slow_hot, 1.31 mV at fast_hot from IDAC |
| 6 | DAC reference at 200 uA; error amplifier at 200 uA with 3.8 pF | 0.54 mV at slow_hot, met at every corner |
| 7 | VCASN and VB_CB at 200 uA to save power | 3.0 mV at slow_hot from VB_CB; undone |

Runs: `signoff sim signoff/halquad.toml power --corner C` at the five corners for each attempt, and `signoff sim signoff/halquad.toml bias --corner C` for the loop margins, schematic blocks with the drawn core extracted. The figures of attempt 6 are those of the design as built: settles 0.05 mV at tt, 0.03 mV at fast_cold, 0.11 mV at fast_hot, 0.17 mV at slow_cold and 0.54 mV at slow_hot; loop_margin at least 56.7 degrees (fast_cold). The sign-off run of the README gives the figures at every corner.

## Overstress while the levels settle

The table above reads the quads' Vce without their current. With every collector current saved, the power bench shows that the fast-corner readings are real overstress: at fast_cold the quads carry 67 % of their current at 1.87 V and at fast_hot 78 % at 1.69 V, from about 25 to 45 ns, while VREF_D sags 0.43 V (fast_cold) and 0.31 V (fast_hot) under the DAC currents that arrive after HOLD has fallen. The sag is not a fast_hot effect only, and the pairs do not turn on under a settled VREF_D. doc/notes/startup-order.md gives every corner's readings with their currents.
