# Settling after power-up

The row settles asks that every output pin, tail node and bias node move by at most 1 mV peak to peak in the last 5 ns of the power bench's 100 ns run, which starts from a dead circuit and kicks the input at 50 ns. It is met at tt and fast_cold and missed at slow_cold, slow_hot and fast_hot.

## What moves

At slow_hot the largest movement is on VREF_D (9.8 mV) and, through it, on the DAC control lines ai_vp to bq_vn (9.9 mV) and the DAC reference lines IDAC (2.7 mV). Each of them is still rising at 95 ns, not ringing: the VREF_D regulator has not finished its slow approach after the start-up. Its error amplifier is compensated by a Miller capacitor, and the larger the capacitor, the slower it slews from the start-up transient and the longer its last millivolts take at slow_hot, where the amplifier's tail is smallest.

## Attempts

| Attempt | Change | settles, slow_hot | Side effect |
|---|---|---|---|
| 1 (first cut) | VREF_D = VCC - d, 0.9 pF Miller capacitor | 2.09 mV | 41 degrees of loop margin at slow_hot, and 32 degrees at tt once VREF_D was referenced to ground |
| 2 | VREF_D referenced to ground (VB_IN + Vbe + a flat allowance), 2.7 pF Miller capacitor for the loop margin | 9.93 mV (4.78 mV at slow_cold, 2.05 mV at fast_hot) | loop margin at least 59 degrees at every corner |
| 3 | error-amplifier tail raised to 300 uA, so it slews three times faster | 2.9 mV | loop margin 44.7 degrees at fast_cold, under the row loop_margin's 45 degrees; undone |

Runs: `signoff sim signoff/halquad.toml power --corner slow_hot` for settles and `signoff sim signoff/halquad.toml bias` at each corner for the margins, schematic with the drawn core extracted from attempt 2 on. Attempt 2 is built. The row stays pending. What is left: a regulator whose bandwidth does not hang on one Miller capacitor, for example a start-up that precharges VREF_D close to its final value, or a second pole made by the load rather than by the amplifier.
