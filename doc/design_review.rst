=====================
halquad design review
=====================

1. Review
=========

The plan was reviewed before any circuit work by reading and hand calculation against the specification and the locked limits. Each finding below names the failing case, its severity, the fix now in the design, and the test or run that covers it with the figure that run gave. Unless a row says otherwise, figures come from the sign-off run of the README (`signoff run signoff/halquad.toml` on 2026-12-20, schematic blocks with the drawn core extracted, capacitance only). A fix that a later finding replaced names that finding.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - D1
     - Filter poles at 26 and 37 GHz put 4 degrees of quadrature error at 39 GHz at slow corners.
     - costs quad_39
     - Poles at 25.5 and 42.5 GHz (200 ohm with 31.2 fF and 18.7 fF in hq_core).
     - quad_28_nominal and quad_39_nominal at five corners: worst 2.86 degrees at 28 GHz (slow_cold) and 2.02 degrees at 39 GHz (fast_cold), met. Under mismatch see R9 and R22.
   * - D2
     - One-device input pairs load the filter taps with about 1 fF sigma.
     - costs quad rows
     - Each input-pair transistor is four separate Nx1 instances with their own ballasts (hq_core, read from the netlist). The kit draws 10 % of area per instance whatever its Nx, so more instances add absolute capacitance mismatch; see case R1.
     - quad_28 and quad_39, 30 samples at each of five corners, all converged: worst 7.34 degrees at 28 GHz and 6.23 degrees at 39 GHz (slow_cold), unmet; pending (R22).
   * - D3
     - Three Vbe and a bipolar tail do not fit in 3.135 V at -40 C.
     - blocks the design
     - sg13_lv NMOS tails near 0.28 V. The combiner bases and VREF_D moved later (R4, R6).
     - headroom: vce_max 1.47 V at fast_cold (1.21 V at tt), vcb_min -0.27 V at slow_hot, met.
   * - D4
     - Bias sinks from nodes near VCC put 3 V across an npn13G2.
     - costs vce_max
     - Sinks near VCC are sg13_hv NMOS; the beta helper has a 60 kohm collector resistor; a 5 kohm resistor drops the reference collector.
     - headroom probes all 186 npn13G2 instances: vce_max 1.47 V at fast_cold, vcb_min -0.27 V at slow_hot, met. The power bench reads them over the whole power-up (R20).
   * - D5
     - The settles row read the differential output only, and a bypass returned to ground delayed a bias line.
     - costs stability evidence
     - Single-ended peak-to-peak over every output, tail and bias node after a supply ramp and a kick; bias_margin row for the compensation loop.
     - power: settles at most 0.54 mV (slow_hot), met (R24). bias: bias_margin at least 90.7 degrees at all five corners, met.
   * - D6
     - Fixed tails, worst-case re and a 32 GHz filter leave gain_mean_39 at -3 dB at slow_hot.
     - costs gain_mean_39
     - Shunts of 550 pH tuned in the channel, modulator pairs at 3 mA a side, lighter ballasts.
     - sweep: gain_mean_39 -0.60 dB at tt and -5.05 dB at slow_hot, unmet, pending; gain_mean_28 -0.28 dB at slow_hot, met.
   * - D7
     - Diode loads and quad devices at unequal current density compress the DAC weight.
     - costs gain and phase rows at cold
     - Diode loads two Nx1 instances at 0.25 mA each, quad transistors three Nx2 instances at 0.5 mA each: 0.25 mA per Nx in both.
     - DAC block bench, tt: DC weight error 0.014 (0.0030 about its fitted scale). sweep at slow_cold: rms phase error 0.76 and 1.01 degrees, rms gain error 0.78 and 0.80 dB at 28 and 39 GHz, met.
   * - D8
     - With the input unterminated, the modulator pairs compress near -16 dBm.
     - costs the stretch row ip1db_28
     - Input unterminated, pairs at 3 mA a side.
     - p1db, tt: -17.5 dBm against the -15 dBm stretch limit, printed.
   * - D9
     - The noise budget credited the buffer; the modulator and filter noise dominate.
     - costs nf rows at slow_hot
     - Buffer loads near 220 ohm with 3.6 ohm ballasts; the noise figure is referred to the 100 ohm source at 290 K at every corner (noiseless source and load resistors, 290 K source noise added).
     - sweep: nf_28 13.96 dB and nf_39 18.07 dB at slow_hot (10.52 and 13.26 dB at tt); nf_39 unmet, pending.
   * - D10
     - VCASN had no source and the top listed six inductors.
     - blocks the first landing
     - hq_bias drives VCASN; four centre-tapped inductors.
     - sweep, tt: steps_typ 1.24 degrees, met; steps at every corner 2.01 degrees at most.
   * - D11
     - F1 with both second-stage capacitors changed improves 28 GHz and moves no figure of the model.
     - fault requirement unmet
     - F1 changes only the two Q-side capacitors of stage 2.
     - faults: F1 caught by quad_28_nominal, 11.7 to 14.2 degrees over the five corners, and by the model's own row model_quad_28, 13.8 degrees (R17); F2 caught by steps_typ_phase, 24.3 degrees at tt.
   * - D12
     - Planted faults rerun rows at every corner, pushing CI past 30 minutes.
     - costs the CI aim
     - Noise on the sweep's own runs; F1 on a nominal quadrature row (five runs), F2 on steps_typ (one sweep).
     - The sign-off took 2563 s of wall time on 8 cores and 287 CPU minutes, over the 30-minute aim and the 150 CPU minutes that a 2-core machine allows; cpu_budget pending (doc/notes/cpu-budget.md).

2. Second review of the plan
============================

A second reading of the plan raised the cases below. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R1
     - One instance per diode load and quad transistor adds about 17 % sigma to the steering ratio, about 4.5 degrees rms of phase error.
     - costs phase rows under mismatch
     - Diode loads two Nx1 instances, quad transistors three Nx2 instances, so the ratio sigma falls to about 11.5 %. The own rows phase_rms_28_mismatch and phase_rms_39_mismatch run the sweep with three fixed-seed samples at tt against 7 degrees.
     - sweep_phase, tt, 3 samples, all converged: rms phase error 6.35, 5.06 and 4.64 degrees at 28 GHz and 6.22, 5.06 and 4.64 degrees at 39 GHz against 7, met (R2).

3. Review of the first cut
==========================

The first transistor-level cut was read as a design review, netlists, benches and sign-off figures, with a few short runs of its own. The findings below were fixed in the second cut, which also drew the core. Each row gives the test or run that covers it and the figure that run gave. Unless a row says otherwise, figures come from one run of `signoff run signoff/halquad.toml` on 2026-12-20 on schematic transistors with the drawn core extracted (capacitance only), at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R2
     - Diode loads (two Nx1 a side) and quad devices (three Nx2) form a translinear loop whose area draws add to about 0.9 LSB sigma of offset per cell, which moves every state by a fixed vector.
     - costs phase rows under mismatch
     - Six separate Nx1 instances per quad transistor. A 104 ohm rppd in every diode and quad emitter was built and taken out again, because its code-dependent collector impedance moved the filter taps (doc/notes/steering-offset.md).
     - steer_block bench, 30 seeds at tt: 0.97 to 0.85 LSB sigma at code 0 without the resistors (0.56 with them). phase_rms_28_mismatch and phase_rms_39_mismatch, 3 samples at tt: 6.35, 5.06 and 4.64 degrees at 28 GHz, 6.22, 5.06 and 4.64 degrees at 39 GHz against 7; met.
   * - R3
     - The VREF_D regulator had 41 degrees of margin at slow_hot and no bench; the replica loop had none either.
     - blocks stability evidence
     - Every loop has a pair of break ports in hq_bias; the loop bench (tools/loopgain.py) opens each in turn with the channel as its load; Miller capacitor 0.9 to 2.7 pF.
     - bias: loop_margin at least 56.7 degrees (fast_cold), bias_margin at least 90.7 degrees, with the corner supplies (R16). settles: at most 0.54 mV (slow_hot), met (R24).
   * - R4
     - VREF_D = VCC - d put the supply and sheet spread on the input pairs: 1.61 V at fast_hot.
     - blocks vce_max
     - VREF_D = VB_IN + Vbe + 0.9 V, the allowance a flat, ratio-set current in rppd; the supply spread lands on the quads.
     - headroom: vce_max 1.47 V at fast_cold against 1.5 V (1.21 V at tt); met.
   * - R5
     - The headroom bench held states 4 and 20, 28 mV below the worst case.
     - makes vce_max optimistic
     - Every cell at the largest code magnitude of either table (I and Q cells separately).
     - headroom prints code_magnitude_i and code_magnitude_q: 14 and 13 with the current tables.
   * - R6
     - The combiner's base-collector junction was forward-biased by 0.39 V at -15 dBm, fast_hot.
     - costs compression and gain
     - Combiner bases on VB_CB, 0.22 V below VCC at 27 C and rising with the tail current, bypassed in each hq_vm; own row vcb_min (at least -0.3 V, every npn13G2).
     - headroom: vcb_min -0.27 V at slow_hot against -0.3 V; met. p1db at tt: -17.5 dBm (stretch row, -15 dBm).
   * - R7
     - Diode loads kept self-heating while the quads ran without it.
     - costs phase accuracy
     - Every HBT keeps the kit's self-heating (R13).
     - steer_block bench: dc law error 0.26 to 0.09 LSB.
   * - R8
     - 48 of 150 quadrature samples and one sweep sample had no operating point; 75 minutes on 8 cores.
     - blocks mismatch rows and the CI aim
     - Bias block without guesses or VCC-relative loops; gmin stepping from the start to 1e-10 S, at most 20 Newton iterations a step; strict error handling stops a deck at its first failed analysis.
     - every corner and all 150 quadrature samples and 3 sweep samples converged. Wall time 2563 s on 8 cores, 287 CPU minutes with the model bench, over the 150 allowed (doc/notes/cpu-budget.md).
   * - R9
     - Nominal quadrature error up to 2.8 degrees and the pairs' area draws give 6.9 degrees in the worst of 30 samples.
     - blocks quad_28, quad_39
     - Not fixed. Retuned poles, heavier ballasts, a lower filter impedance and a lower second stage were tried (doc/notes/quad-spread-study.md); none keeps the 39 GHz gain. Buffered taps and a third stage are the candidates for a reviewed architecture change.
     - quad: worst of 30 samples 7.34 degrees at 28 GHz and 6.23 at 39 GHz (slow_cold) against 4; nominal 2.86 and 2.02 degrees; pending (R22).
   * - R10
     - gain_mean_39 -4.7 dB and nf_39 17.5 dB at slow_hot.
     - blocks gain_mean_39, nf_39
     - Modulator tails at 2 Iref - Vbe/R, buffer tail on a Widlar cell; 470 pH shunts were tried and undone because nf_28 then failed (doc/notes/gain-39-slow-hot.md).
     - sweep: gain_mean_39 -5.05 dB and nf_39 18.07 dB at slow_hot (-0.60 dB and 13.26 dB at tt); pending with three attempts.
   * - R11
     - With VREF_D ground-referenced, VB_CAS tapped from its chain would put 1.64 V on the buffer cascode.
     - blocks vce_max
     - VB_CAS is VCC less the buffer's own current in rppd, VB_BUF 0.2 V above VB_IN from a ratio-set current.
     - headroom, every corner: buffer devices within the vce_max figure above.
   * - R12
     - F1 patched only hq_core.sp, which the drawn core would not see.
     - fails CI at the core's landing
     - layout/core.py reads hq_core.sp; F1's fault entry rebuilds the GDS (make core-gds).
     - faults: F1 rebuilds the GDS and fails quad_28_nominal; caught.
   * - R13
     - A schematic-only selft=0 would not survive the extraction.
     - every channel figure
     - Self-heating on in every device, schematic and extracted.
     - every bench at every corner and sample, as R8.
   * - R14
     - The quadrature budget of 0.6 degrees rms misread the worst of 30 samples as 4.6 sigma above nominal.
     - quad rows unmet on target
     - The study measured 1.83 degrees rms at slow_cold with the worst sample 2.2 sigma above nominal, normal for 30 samples.
     - quad study deck, 30 seeds, slow_cold (doc/notes/quad-spread-study.md).
   * - R15
     - Doubling the diode instances would add 13 mW and break the power row.
     - costs power
     - Quad instances and emitter resistors instead; no new diodes.
     - power at tt: 123.3 mW against 130 mW.

The crossed corners (slow process cold at the high supply, fast process hot at the low supply, and passives against transistors) were run once outside CI by `make crossed` on the rebuilt bias block, recorded in results/crossed.txt: the quadrature, headroom, loop, power and phase-sweep benches, without mismatch. Every bench reached its operating point at all six. quad_28_nominal stays at most 2.90 degrees (slow_cold_high), vce_max at most 1.38 V (fast_wcs_cold), vcb_min at least -0.27 V (slow_bcs_hot), loop_margin at least 58.1 degrees (slow_bcs_cold), settles at most 0.31 mV (slow_bcs_hot) and steps_typ_phase at most 1.97 degrees. Two rows miss there as they do at the locked corners: startup_vce at five of the six (1.52 to 2.70 V) and the 39 GHz mean gain at slow_bcs_hot (-5.52 dB) and slow_bcs_cold (-3.17 dB) against -3 dB; both are listed in signoff/pending (crossed_startup_vce, crossed_gain_39). The power bench gives 157.4 mW at fast_wcs_hot, which the power limit, set at tt only, does not judge.

4. Findings of the model and the long records
=============================================

The findings below came from the first runs of the model bench, make corners and make p1db. Figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R16
     - The command benches (tools/loopgain.py, tools/model_bench.py) included the corner header before the fixture, whose default ``.param vdd=3.3 vdd_lv=1.2`` then won, so the loop margins and the model ran at the typical supplies at every corner (doc/notes/command-bench-supply.md).
     - loop_margin and bias_margin unproven at the slow and fast supplies
     - The header comes after the fixture in both decks.
     - model bench at the corner grid: three supplies gave identical figures before the fix and differ after it. bias at slow_hot: bias_margin 90.7 and loop_margin 66.2 degrees.
   * - R17
     - The model's own figure must follow the filter fault, as the plan's D11 requires.
     - fault requirement
     - Own row model_quad_28 (the model's quadrature error at 28 GHz, at most 4 degrees, tt) and a second fault entry with F1's patch.
     - model bench at tt on a patched copy: model quadrature 13.8 degrees, model rms phase error 7.99 degrees against the transistors' 8.05; without the patch 1.05 degrees.
   * - R18
     - The model bench pays for its own transistor runs at every corner: 38 operating points and a Verilator build of 66 s, about 20 CPU minutes a sign-off.
     - costs cpu_budget
     - Six fit points in one deck with both bands from one ac each; the Verilator build without unrolling and at -O0 (14 s, same output text); the CI p1db bench moved to the cheaper record deck (172 s against 1044 s, -17.51 against -17.52 dBm).
     - model bench: about 250 s of wall time a corner in the sign-off run, one ngspice each.
   * - R19
     - The two F1 fault entries build the layout at the same time, and the kit's PCell library writes and deletes one fixed temporary file as it loads (doc/notes/pycell-temp-file.md).
     - fails CI at random
     - make core-gds gives each build its own temporary folder.
     - clean-clone CI of 5b25584: f1_ppf_q_caps_model's build failed. Six builds at once: 8 of 18 failed before the fix, 0 of 18 after it.

5. Review of the built specification
====================================

The whole specification stood as built when this review was held. One reader who had no part in the design read the netlists, benches and notes, and ran the power bench at fast_hot with every node voltage written out. An idealised linear model of the filter ranked the candidate changes of the quadrature path. The findings below that concern the bias block, the model and the CPU time were fixed in this round; the quadrature path's findings are open and name the rows that will cover them. Unless a row says otherwise, figures come from the sign-off run of the README (schematic blocks with the drawn core extracted, capacitance only).

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R20
     - At fast_hot the buffer pair conducted at Vce 2.14 V while VB_CAS sat at VCC, the quads conducted at 1.52 to 1.65 V while VREF_D sagged, and a mirror output device saw 3.0 V as it turned on. vce_max judges only the steady state.
     - breaks the 1.5 V rule at every start-up
     - Cascodes on every bias-block collector that hangs from a PMOS diode; VB_INR from a light replica loop; VB_IN and the buffer held until a timer and a comparator on VREF_D release them; VB_CAS a fixed drop plus one that tracks the buffer tail; VB_CB's bypass returned to VCC (doc/notes/startup-order.md).
     - Own rows startup_vce and startup_release on the power bench. startup_release: at most 0.013 V (slow_hot) against 0.1 V, met. startup_vce: 2.70 V at fast_cold, 2.56 V at tt, 2.32 V at slow_cold, 1.77 V at fast_hot, 1.48 V at slow_hot, against 1.5 V; the bias block and the combiners stay within 1.5 V at every corner, and the buffer and, at the cold corners, the quads still miss, so the row is pending with three attempts.
   * - R21
     - model_agreement compares two rms figures, so a model without any error of its own would pass it.
     - the row gives no evidence of the model's fidelity
     - Own rows model_state_phase_28 and model_state_gain_28: the largest per-state difference of phase (mean offset removed) and of gain over beam A's 32 states at 28 GHz.
     - model bench at every corner: at most 0.40 degree (slow_cold) and 0.061 dB, met, after the load factor gained a square term (doc/notes/model-per-state.md); 0.59 degree before. tests/test_model.py: a model of exact 11.25 degree steps with the transistors' own gains at tt gives 0.73 degree and fails.
   * - R22
     - The rule of four instances per input-pair side was wrong: the tap's absolute capacitance spread grows as the square root of the instances on it. The nominal error comes from the filter's R and C alone.
     - blocks quad_28 and quad_39
     - Open. A reviewed change of the quadrature path (third stage or lower-impedance drive, priced against the power ledger).
     - quad_28 and quad_39 at five corners with 30 samples, and the study deck with its table; pending.
   * - R23
     - The quad bench judges both bands at state 0 of the 28 GHz table, while the pairs' collectors move with code.
     - quadrature figures unrepresentative
     - Open. Each band with its own table at committed worst states, and an own all-state bench without mismatch.
     - quad_28_nominal, quad_39_nominal, quad_28, quad_39 and the rows of the all-state bench; pending.
   * - R24
     - The settling note blamed a slow last approach of VREF_D. The waveforms show a large-signal start-up: VREF_D overshot to 2.71 V at 19 ns, fell to 2.31 V at 47.5 ns under the DAC currents and climbed back at 12 mV/ns; at slow_hot the error amplifier's tail node sat at 0.21 V.
     - costs settles
     - The start-up order of R20; error amplifier inputs moved to about 1.9 V, 200 uA tail with a 3.8 pF Miller capacitor; DAC references at 200 uA; the buffer released first so it has warmed by 95 ns (doc/notes/settles.md).
     - settles: at most 0.54 mV (slow_hot), 0.05 mV at tt, against 1 mV, met; 9.9 mV before. make crossed: 0.02 to 0.31 mV at the six crossed corners. loop_margin at least 56.7 degrees (fast_cold), bias_margin at least 90.7 degrees.
   * - R25
     - A third stage with a doubled buffer drive does not fit the power ledger.
     - the quadrature work could not close as written
     - Open. Every candidate of the quadrature path is priced at tt against 130 mW; this round leaves 6.7 mW.
     - power at tt in the study table; pending with the quadrature rows.
   * - R26
     - An output step-up lifts gain_mean_39 but not nf_39 and doubles the combiners' collector swing.
     - nf_39 may not close within the power left
     - Open. Gain for nf_39 is budgeted ahead of the filter and input-pair noise.
     - nf_39 and vcb_min at slow_hot after the change; pending.
   * - R27
     - A sample cannot read the worst state from a nominal pass, and all 64 states in every sample would cost about 400 CPU minutes.
     - the quad bench could not run within the CPU budget
     - Open. Committed worst states in the quad bench, an all-state bench that fails when the worst state moves.
     - the all-state bench's rows and cpu_budget; pending.
   * - R28
     - A per-state row at 1.5 degrees could not fail on phase, because the transistors' own per-state error is at most 0.73 degree at tt.
     - the new gate would be as weak as the locked one
     - Limits of 0.5 degree and 0.25 dB for the per-state rows of R21.
     - as R21.
   * - R29
     - The plan asked for an input-pair Vce of 0.9 to 1.3 V against a flat 0.85 V allowance, and for every npn13G2 under 1.45 V while the design stood at 1.49 V.
     - targets that fail before any change
     - Open for the quadrature change. The allowance stands as built; the 1.45 V margin applies to new or changed devices, and vce_max keeps 1.5 V.
     - vce_max at most 1.47 V (fast_cold), met; headroom of the new devices when the quadrature path changes.
