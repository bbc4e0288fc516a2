# Start-up order of the bias block

Every npn13G2 must stay within 1.5 V from the first nanosecond of a 1 ns supply ramp and through supply dips. The power bench now saves every device current (`.options savecurrents`), and benches/power_post.py reads each overstress with its current: for each device family (bias block, buffer pair, buffer cascode, input pairs, quads, combiners, DAC diodes) it prints the largest Vce while the collector carries more than 1 % and more than 10 % of the device's own operating current, its mean over the last 5 ns, and the longest time one device spends above 1.5 V at more than 1 %. Two own rows judge the run. startup_vce keeps its criterion, any device with Vbe above 0.65 V, which counts a nanoampere at -40 C; startup_vce_1pct takes any device above 1 % of its current. The dips bench (benches/dips.sp) repeats the power-up and then takes VCC to 2.0 V and to 0 V for 100 ns each, each entered and left in 1 ns, and its rows judge each 100 ns recovery from VCC's return in the same two ways and hold the start-up holds under 0.1 V at its end. It runs at fast_cold and fast_hot.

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

## Readings with their currents

The following table gives the landed design's power bench, from `signoff sim signoff/halquad.toml power --corner C --samples 0` with the currents saved (schematic blocks with the drawn core extracted), each figure with the device and its current.

| Corner | startup_vce (Vbe above 0.65 V) | startup_vce_1pct | Time above 1.5 V at more than 1 % |
|---|---|---|---|
| tt | 2.56 V, buffer pair at 0.56 uA, 28.6 ns | 1.58 V, quads at 1.8 %, 46.0 ns | buffer pair 1.5 ns |
| slow_cold | 2.32 V, buffer pair at 0.04 uA, 33.7 ns | 1.62 V, quads at 1.2 %, 51.5 ns | quads 0.09 ns |
| slow_hot | 1.49 V, input pair at 6.1 uA, 51.6 ns | 1.44 V | none |
| fast_cold | 2.70 V, buffer pair at 0.09 uA, 25.0 ns | 2.05 V, quads at 2.4 %, 25.2 ns; buffer pair 1.71 V at 1.1 % | quads 17.0 ns, buffer pair 5.6 ns |
| fast_hot | 1.77 V, buffer pair at 11 uA, 28.0 ns | 1.77 V, buffer pair at 1.0 %; quads 1.69 V at 78 % | quads 15.0 ns, buffer pair 5.9 ns |

Three statements of the earlier version of this note were wrong, and the readings restate them. The fast-corner failures are real overstress at real current, not leakage: the quads conduct 67 to 78 % of their current at up to 1.87 V, from about 25 to 45 ns, not in the first 5 ns. VREF_D undershoots at fast_cold too, by 0.43 V, when the DAC currents arrive after HOLD has fallen. The pairs therefore do not turn on under a settled VREF_D.

The dips bench on the landed design gives the figures of the sign-off run in the README. A brownout leaves the pass gate wound down, so VREF_D overshoots on the return and the bias block's Xqv conducts its full current at about 2.0 V; a dropout leaves VB_IN charged, so the quads conduct above 1.5 V when the supply returns (design review R32).

## Reworked start-up, not landed

A start-up built as logic was designed and simulated on the branch startup-rework of this repository; doc/notes/startup-rework.diff holds its netlist changes against the landed design and applies with `git apply`. It meets startup_vce, startup_vce_1pct, settles and startup_release at all five corners of the power bench (worst 1.47 V under the old criterion and 1.45 V at more than 1 %, fast_cold), and every dips row at fast_hot (1.39 V brownout, 1.41 V dropout), at 124.6 mW at tt. It is not landed, because the channel's operating point then fails gmin stepping at slow_cold (11 137 iterations against 431 for the landed design, one operating point of the power bench's netlist with the codes at 0) and, in the sign-off's sweep, at slow_hot. ngspice then stands in with the transient operating point of the sign-off's init line, and the 20 ns supply ramp of that transient stays in force for every later analysis of the deck: the next operating point converges with every source at 0 V, so the sweep reads -496 dB and the headroom bench's transient fails its first time point. Its parts were:

| Part | Purpose |
|---|---|
| supply detector: QSUP on a 66 k VCC divider against 20 uA, kept out of saturation by a clamp follower | re-arms the timer and every hold below 2.3 to 2.9 V; holds the pass device and the constant PMOS line off, so the mirrors restart on a dip's return instead of surging |
| timer on a capacitor to VCC, run down by 10 uA | restarts from VCC on every power-up and dip |
| HOLD as an AOI gate with a latch, from the timer, a 0.2 V window on VREF_D (two NMOS-input comparators) and a DAC-current detector (four unit fingers on the IDAC lines against 90 % of their feed) | VREF_D declared good only under its real load |
| buffer tail node held at VB_PRE, 0.35 V below VB_BUF, and 1 % bleeds on the cascode emitters while HOLD_BUF is up | the stack never charges its tail node at zero load drop |
| 1 % bleeds on the combiner emitters and the pairs' collectors held at 0.4 VCC while HOLD_VM is up | the quads never charge the pairs' collectors from below while VREF_D rises |
| VB_BUF's follower running from the start, with a 1.75 k lift at 200 uA | VB_BUF at its level before the tail starts |

Forcing the stack top (vtop) or the constant PMOS line (pref) to its level lets the operating point converge in 329 and 2 127 iterations; removing the whole start-up section does not. Adding back two 10 uA branches of the constant line, as the landed start-up draws, made single operating points converge at all five corners, but the sign-off's sweep at slow_hot still failed gmin stepping with the sweep's codes. The count moves chaotically with changes that do not touch the reference (from 600 to 11 000 iterations), so the next step is a reference core whose operating point does not depend on the start-up branches, shown by operating points over every state and every mismatch sample before the start-up is rebuilt on it.

The block run of hq_buf (benches/blocks/buf_split.sp, `tools/blockrun.sh benches/blocks/buf_split.sp tt|ss|ff`, ideal VB_BUF and VB_CAS at the power bench's levels, tail at 0 to 100 % of its current) shows that VB_CAS with a tracking part equal to the load drop cannot hold both buffer devices at 1.45 V at fast_cold: the cascode needs a fixed part of at most 0.547 V at full current, and the pair at 1 % needs at least 0.60 V. The present law, a fixed part of about 0.6 V and a tracking part of about 30 % of the load drop, holds both at or under 1.45 V from 1 % upward at the five corners, except the pair at 1 % at fast_cold at 1.452 V; one-for-one tracking would also take 0.5 to 0.6 V of the pair's Vce at full current at the slow corners.

## Attempts

| Attempt | Change | startup_vce, worst corner |
|---|---|---|
| 1 | cascodes on every bias-block collector, replica collector on an NMOS diode | 2.88 V at fast_cold, buffer; bias block within 1.5 V |
| 2 | VB_IN held until VREF_D is within 0.1 V, the buffer tail released with it | 2.60 V at fast_cold, buffer: VB_BUF rose while the tail's leakage held the tail node at ground |
| 3 | VB_CAS a fixed 0.65 V plus a tail-tracking drop, VB_BUF lifted to 0.35 V, buffer on its own follower and released first | 2.70 V at fast_cold, buffer at 0.09 uA; startup_vce_1pct 2.05 V, quads at 2.4 %; met at slow_hot |
| 4 | the reworked start-up above (branch startup-rework) | met at every corner (1.47 V), every dips row met at fast_hot; not landed, the operating point fails gmin stepping at slow_cold and slow_hot |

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
| the reworked start-up's operating point failed gmin stepping at slow_cold (11 772 iterations at slow_hot with a 330 k detector divider) | the detector divider, then a reference loop whose homotopy depends on the start-up's branches of the constant line | not solved; the rework stays on its branch |
