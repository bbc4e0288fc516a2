# Start-up order of the bias block

The power bench showed that the bias block overstressed its own devices and the RF stack while it started (doc/notes/settles.md). The own row startup_vce now reads every npn13G2 over the whole 100 ns power-up transient and holds the largest Vce of a device whose Vbe is above 0.65 V to 1.5 V. benches/power_post.py takes it from the expanded listing and the node voltages of the run, and prints the device and the time.

## Design

The levels come up as follows.

1. IREF charges 0.2 pF and the helper's base line in about 10 ns. The reference collector sits behind an NMOS diode from IREF, so it stays about one Vbe above its base while IREF rises.
2. Every npn13G2 whose collector hangs from a PMOS diode sits under an sg13_hv NMOS cascode whose gate tracks its own base: the mirror output from IREF, the Vt ln(8) and Vt ln(16) cells from the diode stack, the Vbe/R device and the beta helper from an NMOS diode on top of the stack. Such a collector used to start at VCC less one PMOS threshold.
3. The replica loop sets VB_INR at 200 uA. Its follower drives only the replica base and two gates, so it settles fast and does not sag when the loads arrive.
4. VREF_D is regulated against VB_INR through the sense chain. A PMOS-input comparator compares the chain's foot with VB_INR.
5. HOLDB falls when a timer (10 uA into 0.15 pF) has run out. It releases the VB_BUF follower, and 3 ns later the buffer tail.
6. HOLD falls when, in addition, VREF_D is within 0.1 V of its level. It releases the VB_IN follower, whose drain supply it switches, so the modulator pairs turn on under a settled VREF_D, VB_CB and VB_CAS. Once HOLD is below an inverter's threshold, a 1 x 8 um keeper holds it at ground.
7. VB_CAS hangs 0.65 V below VCC on the flat current, plus 0.2 V from a copy of the buffer tail, so the drop grows with the tail as the load drop does. VB_BUF sits 0.35 V above its follower, which puts the buffer tail's drain near 0.5 V.
8. VB_CB's bypass in each hq_vm returns to VCC, so VB_CB follows the supply ramp and the combiners do not see the ramp across them.

HOLD and HOLDB start at VCC through their capacitors and are pulled up by 10 uA, so no node is released before the reference runs.

The keeper was added so that the operating point finds HOLD driven by a logic stage rather than by the pull-up against the comparator (doc/notes/cpu-budget.md). It engages when HOLD first falls, at about 25 ns at the fast corners, and holds HOLD at ground through the 35 to 48 ns during which the comparator used to raise it part way again while VREF_D sagged under the DAC currents; that partial rise never switched the VB_IN follower off, and the power bench's rows stay within 0.01 V. The keeper is weak enough that the pull-up, switched fully on as the reference collapses, overcomes it when VCC dips to 1.2 V, so such a dip re-arms HOLD as before (design review C1). The supply detector that the holds still lack (design review R32) must clear the latch as well. The power bench prints the largest level of HOLD, HOLDB and the buffer tail's short over 95 to 100 ns, and the own row startup_release holds it under 0.1 V at every corner, so a hold that does not let go fails the sign-off.

## Results

The following table gives the largest Vce of a conducting device of each block over the run, from `signoff sim signoff/halquad.toml power --corner C` (schematic blocks with the drawn core extracted), before and after this work.

| Corner | Bias block | Buffer | Modulator pairs | Quads | Combiners |
|---|---|---|---|---|---|
| tt, before | 2.96 V | 2.66 V | 1.00 V | 1.53 V | 1.67 V |
| tt, after | 1.10 V | 2.56 V | 1.43 V | 1.59 V | 1.00 V |
| slow_cold, before | 2.82 V | 2.38 V | 0.85 V | 1.74 V | 1.72 V |
| slow_cold, after | 1.44 V | 2.32 V | 1.37 V | 2.01 V | 1.08 V |
| slow_hot, before | 2.74 V | 1.88 V | 0.93 V | 1.37 V | 1.58 V |
| slow_hot, after | 1.32 V | 1.45 V | 1.48 V | 1.20 V | 1.04 V |
| fast_cold, before | 3.11 V | 2.90 V | 0.99 V | 1.66 V | 1.77 V |
| fast_cold, after | 1.05 V | 2.70 V | 1.15 V | 2.41 V | 0.98 V |
| fast_hot, before | 3.01 V | 2.67 V | 1.39 V | 1.65 V | 1.47 V |
| fast_hot, after | 0.93 V | 1.77 V | 1.36 V | 1.69 V | 0.91 V |

The bias block and the combiners now stay within 1.5 V at every corner. The row is met at slow_hot (1.48 V) and missed at the other four corners, by the buffer and, at the cold corners, by the quads.

VREF_D reaches its level with a small overshoot at four corners and an undershoot at fast_hot. In the power bench of the sign-off run, after it first comes within 20 mV of its final level it rises above it by 14 to 38 mV (slow_hot to slow_cold). At fast_hot it is up at 7.6 ns, before the DAC currents: the error amplifier then turns the pass device nearly off, and when the DAC currents ramp in from 20 to 40 ns VREF_D falls 312 mV below its level before the amplifier catches it, so the comparator raises HOLD part way again from 35 to 48 ns. The quads then see up to 1.69 V. A VREF_D that waits for the DAC currents would need the pass device held off until the amplifier is biased, which was not tried.

## Why the buffer and the cold quads still miss

The criterion counts a device as conducting from 0.65 V of Vbe. At 85 C that is about 20 uA in an Nx1 device, at -40 C about 1 nA. While the buffer's tail current is small its 220 ohm loads drop nothing, so the cascode and the pair share VCC less the tail node's voltage. That node is held near ground by the tail device until the tail conducts, so both buffer devices carry a small current across about 3.4 V at 3.465 V of supply, and one of them must exceed 1.5 V. At 85 C the small current needed is about 20 uA, which the tail ordering avoids at slow_hot but not at fast_hot. At -40 C any leakage or displacement current counts.

The quads at the cold corners fail in the same way during the first 5 ns: VREF_D and the DAC control lines rise, and the quads charge their emitters, the pairs' collectors, while the combiner emitters already sit near VCC.

## Attempts

| Attempt | Change | startup_vce, worst corner |
|---|---|---|
| 1 | cascodes on every bias-block collector, replica collector on an NMOS diode | 2.88 V at fast_cold, buffer; bias block within 1.5 V |
| 2 | VB_IN held until VREF_D is within 0.1 V, the buffer tail released with it | 2.60 V at fast_cold, buffer: VB_BUF rose while the tail's leakage held the tail node at ground |
| 3 | VB_CAS a fixed 0.65 V plus a tail-tracking drop, VB_BUF lifted to 0.35 V, buffer on its own follower and released first | 2.70 V at fast_cold, buffer; met at slow_hot |

Closing the row needs the buffer's tail node held up, or a buffer stack that leaves a device cut off while it carries no current, which is a change of hq_buf rather than of the bias block. The row stays in signoff/pending with its best figure.

## Failures met on the way

| Symptom | Cause | Fix |
|---|---|---|
| reference device with its base-collector junction forward biased by 0.32 V at tt | the NMOS diode in its collector, 10 um wide, dropped 1.1 V from IREF | 40 um wide, so the drop is about one Vbe |
| Vcb of -0.33 V on the mirror output at slow_hot (headroom bench) | its cascode, 20 um wide, needed 0.93 V of Vgs | 80 um wide |
| VB_IN rose to 0.7 V before the hold engaged, and the pairs conducted under a low VREF_D | the hold was the comparator's output, which is low while the comparator has no tail current, and VB_INR floated up through the amplifier gates before the replica ran | HOLD starts at VCC through a capacitor and falls only when a timer has run out and the comparator agrees |
| VB_INR 0.2 V low while VB_IN was held | the hold pulled the follower's gate to ground through 20 kohm from FOL_G, which took 90 uA of the replica's current | the hold switches the follower's drain supply instead |
| VREF_D shot to 3.27 V | a pull-down on the pass gate while VREF_D was short, released too late by the comparator | removed; the error amplifier gets 100 uA more while HOLD is up and stays in control |
| VB_IN overshot by 0.19 V at release at slow_cold | an RC in the follower's gate let the gate charge to FOL_G while the drain was off | removed |
| VB_BUF still moving by 3 to 12 mV at 95 to 100 ns | it hung from VB_IN through 7 kohm and was released with the modulators, so the buffer's base current drifted as its devices warmed | a follower of its own, 3.5 kohm at 100 uA, released by the timer alone |
| IDAC still rising by 1.3 mV at 95 to 100 ns at fast_hot | 100 uA into the DAC's 6 to 8 pF of source gates, a time constant near 20 ns | 200 uA reference diodes |
