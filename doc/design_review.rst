=====================
halquad design review
=====================

1. Review
=========

The plan was reviewed before any circuit work by reading and hand calculation against the specification and the locked limits. Each finding below names the failing case, its severity, the fix now in the design, and the test or run that covers it with the figure that run gave. Unless a row says otherwise, figures come from the sign-off run of 2026-12-20 (`signoff run signoff/halquad.toml`, schematic blocks with the drawn core extracted, capacitance only); section 6 gives the run of 2026-12-21. A fix that a later finding replaced names that finding.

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

The crossed corners (slow process cold at the high supply, fast process hot at the low supply, and passives against transistors) were run once outside CI by `make crossed`, last on 2026-12-21 on the design of section 6, recorded in results/crossed.txt: the quadrature, headroom, loop, power and phase-sweep benches, without mismatch. Every bench reached its operating point at all six. quad_28_nominal at the committed states stays at most 3.45 degrees (slow_cold_high), vce_max at most 1.38 V (fast_wcs_cold), vcb_min at least -0.27 V (slow_bcs_hot), loop_margin at least 58.0 degrees (slow_bcs_cold), settles at most 0.31 mV (slow_bcs_hot) and steps_typ_phase at most 1.97 degrees. Two rows miss there as they do at the locked corners: startup_vce at five of the six (1.52 to 2.70 V) and the 39 GHz mean gain at slow_bcs_hot (-5.52 dB) and slow_bcs_cold (-3.17 dB) against -3 dB; both are listed in signoff/pending (crossed_startup_vce, crossed_gain_39). The power bench gives 157.4 mW at fast_wcs_hot, which the power limit, set at tt only, does not judge.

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

The whole specification stood as built when this review was held. One reader who had no part in the design read the netlists, benches and notes, and ran the power bench at fast_hot with every node voltage written out. An idealised linear model of the filter ranked the candidate changes of the quadrature path. The findings below that concern the bias block, the model and the CPU time were fixed in this round; the quadrature path's findings are open and name the rows that will cover them. Unless a row says otherwise, figures come from the sign-off run of 2026-12-20 (schematic blocks with the drawn core extracted, capacitance only); R23 and R27 were closed later and give the run of section 6.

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
     - Each band with its own table at both ends of its signed error range, states 15 and 8 at 28 GHz and 15 and 7 at 39 GHz (benches/quad_states.inc); the sweep's ac reads the quadrature of every state (doc/notes/quad-states.md).
     - Own rows quad_states_28 and quad_states_39 on the sweep, at most 3.41 (slow_cold, state 15) and 2.15 (fast_cold, state 15) degrees, met; quad_28_nominal and quad_39_nominal at the committed states; quad_28 and quad_39 under mismatch, pending (R22, R38).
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
     - Committed states in the quad bench, four operating points a sample. The sweep, which solves every state at every corner already, reads the quadrature of all 32 states instead of a bench of its own, and its gap rows fail when the worst state moves off the committed list. F1 stays on quad_28_nominal, which has no samples.
     - Own rows quad_gap_28 and quad_gap_39, at most 0.010 (39 GHz, slow_hot) degree against 0.25, met. The quad bench took 1 156 s of CPU time for its 155 runs in the run of section 6.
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
   * - R45
     - The documents named no supply order, implied one tie per core tail sufficed, and let three mismatch samples stand for every part.
     - a user misled
     - Words in datasheet 2.2 and 4.1, hq_core layout 2, README.
     - None; documents only.

6. Review of the ordered start-up
=================================

The bias block had been rebuilt to start in order, with holds released by a timer and a comparator on VREF_D. One reader who had no part in the change reran the power bench at fast_cold, fast_hot, tt and slow_cold with every collector current saved, and ran slower supply ramps, a 100 ns dropout to 0 V and a 100 ns brownout to 2.0 V at fast_cold. A second reader measured the cost of an operating point on one-op decks cut from the sweep. R34 is closed by the readings with currents; the other start-up findings (R30 to R33, R41) are open, with the reworked start-up of section 8 on its branch, and the quadrature findings (R38, R42, R43) are open and name the rows that will cover them. The CPU findings were closed by the DAC rebuild, the HOLD latch and the all-state quadrature reading. Their figures come from `signoff run signoff/halquad.toml` on 2026-12-21, timed with `/usr/bin/time` alone on an 8-core machine (schematic blocks with the drawn core extracted, capacitance only), unless a row says otherwise.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R30
     - HOLD falls at 23 to 25 ns at the fast corners while each DAC diode carries about 10 uA of its 200 to 250 uA. The 4 mA of DAC load then arrives from 20 to 40 ns, VREF_D sags 0.43 V (fast_cold) and 0.31 V (fast_hot), and every quad conducts at 67 to 78 % of its current at 1.69 to 1.87 V for 13 to 15 ns; at fast_cold the input pairs' base-collector junctions are forward-biased by 0.47 V.
     - real overstress at every fast power-up
     - Open. Built on the branch startup-rework (HOLD released only with the DAC currents present, HOLD and HOLDB from CMOS logic, VB_IN pulled down while HOLD is up) and met in simulation, not landed (section 8, S11).
     - startup_vce and an own row on the largest Vce above 1 % of a device's current, every corner; pending.
   * - R31
     - The buffer tail is released 3 ns after HOLDB by a fixed RC, before VB_BUF and VB_CAS are at their levels: the buffer pair conducts 80 to 109 uA at 1.65 V at the fast corners. At sub-microampere currents the pair reads 2.3 to 2.7 V, because at zero tail current the stack cannot split 3.4 V into two devices at 1.5 V.
     - real overstress at the fast corners
     - Open. On the branch the tail node is held at VB_PRE until the tail is released with VB_BUF at its level, and the cascodes carry a 1 % bleed while held; the buffer pair then reads at most 1.47 V (fast_cold), not landed (S11).
     - startup_vce at every corner; pending.
   * - R32
     - A supply dip defeats the holds. The timer has no discharge path and never re-arms. In a 100 ns brownout to 2.0 V the pass gate winds down to 0.49 V, VREF_D jumps 0.68 V high on the return and recovers only at 236 ns, the one-sided comparator reports ready, and the bias block's Xqv conducts 127 uA at 1.99 V. In a dropout to 0 V the returning edge couples VB_IN up to 1.16 V while HOLD is up.
     - overstress on every supply glitch
     - Open. On the branch a supply detector re-arms the timer and every hold, holds the pass device and the constant PMOS line off while VCC is low, and a window on VREF_D gates HOLD; every dips row met at fast_hot, not landed (S11). A brownout above the detector's threshold is not covered (S1).
     - brownout and dropout cases in the power bench at the fast corners; pending.
   * - R33
     - The ready comparator reads the sense chain's foot, which means something only while the chain carries its 50 uA. In a 1 us ramp at fast_cold it reports ready at VCC 1.46 V with VREF_D at 0.75 V, and HOLD lets go for good at VCC 2.03 V.
     - the order does not exist in a slow ramp
     - Open. On the branch the window comparators take their tails from the flat line, so an absent chain reads as not ready; no hysteresis. The 1 us ramp was not run.
     - a 1 us ramp case, recorded in the start-up note; pending.
   * - R34
     - The pending reason and the notes read the start-up overstress as leakage, while the fast-corner failures are at 80 to 184 uA; the quads fail at 25 to 45 ns, VREF_D undershoots at fast_cold too, and the pairs do not turn on under a settled VREF_D. power_post printed one worst point without its current.
     - the pending reason rests on a wrong reading
     - Closed. The power bench saves every collector current, and benches/power_post.py prints for each family the largest Vce above 1 % and 10 % of its operating current and the longest time above 1.5 V (tests/test_headroom.py, known answers in both listing orders, garbled inputs). Own row startup_vce_1pct; the dips bench judges both criteria over each recovery. The pending reason and doc/notes/startup-order.md and settles.md are restated from the readings (fast_cold: 2.70 V at 0.09 uA under the old criterion, 2.05 V with the quads at 2.4 % of their current).
     - power bench output and signoff/pending; pending.
   * - R35
     - The sign-off took 287 CPU minutes. A two-core machine gives CI 120 minutes, so nothing would land there. Ac and two .noise analyses a state solve three operating points, no simulator option lowers their cost, a PSP instance costs about 12 us a Newton iteration, and 396 of the channel's 471 MOS instances sat in the DACs, 200 of them select logic.
     - CI cannot land on a two-core machine
     - The DACs rebuilt with the same weights and matching and 63 instances each, 252 in all (doc/notes/dac-steering.md); the HOLD latch of R44; the quadrature of every state read from the sweep's ac. The sweep keeps .noise at every state, because the budget closed without a cut there (doc/notes/cpu-budget.md).
     - Both configurations took 90.0 CPU minutes together in the timed run (5 353 s and 49 s), against 150; cpu_budget off the pending list.
   * - R36
     - The configuration and the CPU note said that itl2 = 20 makes a gmin step give up after 20 iterations. ngspice raises any per-step limit under 100 to 100; itl2 sets when dynamic gmin stepping grows its step (5 iterations or fewer) or shrinks it (more than 15).
     - a comment claims what the simulator does not do
     - Comment and note restated.
     - reading of signoff/halquad.toml and doc/notes/cpu-budget.md.
   * - R37
     - A clean-clone CI on 8 cores with two other simulations beside it ended SIGNOFF FAIL after 3456 s: the sweep at slow_hot and fast_hot and the cross bench at slow_hot hit their time-outs.
     - CI fails on a busy machine
     - The runs made cheaper, with no bench's minutes raised and no patience set.
     - The longest run of the timed sign-off, the sweep at fast_hot, took 432 s, 16 % of its 45 minutes, and the cross bench at fast_hot 264 s, 15 % of its 30; the clean-clone CI of the README.
   * - R38
     - The quadrature rows were judged at state 0, while the nominal error moves with the state by as much as over the corners: 0.18 to 3.41 degrees at slow_cold and 28 GHz, worst at state 15 (2.86 at state 0). The budget left 0.6 degree for the spread at slow_cold instead of about 1.8.
     - the quadrature budget is short of the spread
     - Read at every state now (R23). Open for the quadrature path: the budget takes the worst state, and candidates that hold the pairs' load fixed with code join the study.
     - quad_states_28, quad_states_39 and the gap rows, met; quad_28 and quad_39 under mismatch, pending.
   * - R39
     - The CPU work named levers that could not reach 150 minutes by themselves: about 180 to 210 minutes after a noise cut and a DAC cut.
     - cpu_budget could not close as written
     - A bench-by-bench ledger for both configurations (doc/notes/cpu-budget.md). The operating point's iteration count was the lever that closed it: the HOLD latch and the DAC rebuild took sixteen operating points a corner from 98 382 Newton iterations over the five corners to 36 874.
     - the ledger and the timed run of this section.
   * - R40
     - "No run over a third of its time-out" could be met by raising a bench's minutes, and splitting the sweep by band is barred by the locked rows.
     - the criterion passes a weak implementation
     - No run over half its time-out at its slowest corner on a quiet core, no minutes raised, no patience set.
     - the run folders' times of the timed run: the sweep at fast_hot took 432 s at most, the cross bench 264 s.
   * - R41
     - VB_CAS at its full drop before the buffer tail starts would put the cascode near 1.65 V at 1 % of its current at fast_cold.
     - moves R31's overstress to the cascode
     - Open, and the fix as stated does not hold. The block run benches/blocks/buf_split.sp (0 to 100 % of the tail, five corners) shows that one-for-one tracking leaves no fixed part that keeps both devices at 1.45 V at fast_cold (cascode at most 0.547 V, pair at 1 % at least 0.60 V); the present law, about 0.6 V fixed and 30 % tracking, holds both at or under 1.45 V except the pair at 1 % at fast_cold (1.452 V) and keeps the pair's Vce at full current.
     - startup_vce and the 1 % row at every corner; pending.
   * - R42
     - The quadrature study was to draw mismatch in the core alone, which reads 5.50 degrees at slow_cold where the sign-off reads 7.34, and its budget took 2.2 sigma where the sign-off shows 2.45.
     - the quad rows would pass the study and fail in the sign-off
     - Open. The study draws mismatch in every block, budgets 2.45 sigma, and the chosen candidate runs the quad bench at slow_cold with 30 samples before the core is redrawn.
     - quad_28 and quad_39; pending.
   * - R43
     - A third filter stage with followers of 0.65 mA a tap adds 8.6 mW to 123.3 mW.
     - breaks the power row
     - Open. Such a candidate takes at least 1.2 mA from elsewhere, named with the rows it moves.
     - power at tt; the study table.
   * - R44
     - HOLD, HOLDB and the buffer tail's short sit near 0 V in every operating point, but HOLD was set at DC by a 10 uA pull-up against the comparator's output. Gmin stepping passed through the held state on its way, and one operating point took 548 iterations with the holds forced to 0 V against 1186 without, at slow_hot.
     - about half of the sign-off's CPU time at the hot corners
     - A latch on HOLD: once HOLD has fallen, an inverter turns on a 1 x 8 um keeper that holds it at ground (hq_bias). The power-up order is the same; the keeper gives way when VCC dips to 1.2 V (C1).
     - Sixteen operating points a corner over five corners (doc/notes/cpu-budget.md): 38 126 iterations with the latch alone against 98 382; power bench at every corner, against the design before: power within 0.02 mW, startup_vce within 0.002 V except slow_hot (1.481 to 1.490 V, still under 1.5 V), startup_release 0.007 to 0.012 V.

7. Review of the DAC rebuild and the HOLD latch
===============================================

The DAC rebuild and the HOLD latch change a block's topology, so a reader who had no part in them reviewed them against the specification and the plan before the sign-off run. It ran the DAC block bench at tt, ss and -40 C with VDD_LV at 1.08 V, ff at -40 and 85 C with 1.32 V, six fixed mismatch seeds of each DAC, the power bench at fast_cold, fast_hot and slow_cold, and 400 ns copies of the power bench at fast_hot with 100 ns dips of VCC to 2.0, 1.2 and 0 V. It found the weights, the constant total current and the matching unchanged and the power-up order the same, and reported the three findings below. Figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - C1
     - With a 4 x 0.5 um keeper, a 100 ns dip of VCC to 1.2 V at fast_hot left HOLD latched at 6 mV, so VB_IN stayed driven through the dip, and on the return every beam-A quad conducted above 1.5 V for up to 0.86 ns, at most 2.07 V. Without the latch HOLD rose with VCC once the comparator dropped out, and no quad went above 1.40 V.
     - overstress on a supply dip that the holds covered before
     - A 1 x 8 um keeper, which the pull-up overcomes when VCC dips and its gate line collapses. The supply detector of R32 is to clear the latch in any dip.
     - The 1.2 V dip at fast_hot: quads at most 1.39 V, as without the latch; at fast_cold 1.99 V against 1.95 V without the latch and 2.00 V with the stronger keeper. Sixteen operating points a corner over five corners, with the first cut of the rebuilt DAC: 37 173 iterations against 35 436 with the stronger keeper.
   * - C2
     - The sign inverter, a minimum device, drove 180 um of switch gate, and D4 drove the same directly: sign_bar's edges took 0.9 to 1.7 ns against 0.1 to 0.15 ns before, and the sign step settled to 1 % in 9.8 ns against 7.4 ns (ss, -40 C, 1.08 V).
     - slower sign switching than the design before
     - Two inverters of 8 and 4 um drive the sign and its complement, and the pin sees one of them.
     - DAC block bench: sign_bar and sign edges 0.16 to 0.25 ns at tt and ss; sign step settled in 8.7 and 10.9 ns at tt against 9.6 and 9.6 before.
   * - C3
     - In the sign-step transient at ff, -40 C and 1.32 V, code pin D3 is kicked to 1.386 V through the on-switch's gate-drain capacitance, above the 1.32 V of an sg13_lv device; the design before reached 1.376 V on D0.
     - a bench pin driven through 1 kohm exceeds the lv range briefly
     - Open. The pins come from the user's 1.2 V logic; the block bench drives them through 1 kohm, which is weaker than a logic output. Left for the start-up work's review of every lv device.
     - DAC block bench lv_voltage_max_tran_v: 1.29 V at tt, 1.28 V at ss.

8. Review of the reworked start-up
==================================

The start-up was rebuilt as logic on the branch startup-rework (doc/notes/startup-order.md; the netlist changes are in doc/notes/startup-rework.diff). A reader who had no part in it read the netlists and reran the power bench and the dips bench at fast_cold, a brownout to 2.5 V at fast_hot and to 2.6 V at slow_hot, and a bias-block-only supply sweep at five corners, and read the designers' runs at the other corners. The rework was then changed for S2, S3, S4, S9 and S10 and rerun; it met every row of the power bench at five corners and every dips row at fast_hot. It is not landed because of S11, so every finding below stays open with the branch. Figures come from `signoff sim` runs of the branch named in each row (schematic blocks with the drawn core extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - S1
     - A brownout above the supply detector's threshold is not seen. The detector trips at 2.33 V (fast_hot) to 2.86 V (slow_cold); the regulator drops out below 2.71 to 2.94 V. At fast_hot, 100 ns at 2.5 V: SOK stays up, PASS_G winds down to 1.27 V, VREF_D jumps to 3.38 V on the return and an input pair sits at 1.58 V with 126 % of its current for 15 ns.
     - real overstress at full current
     - Open. Re-arm on the regulator losing regulation as well as on VCC, or set the detector above the regulator's dropout at every corner.
     - Brownouts from 2.3 to 2.9 V at fast_hot and slow_hot in the dips bench.
   * - S2
     - The buffer tail node held at VB_BUF put the sg13_lv tail device at up to 1.49 V between drain and gate.
     - breaks the sg13_lv rating
     - The tail node is held at VB_PRE, 0.35 V below VB_BUF (branch).
     - Largest lv spread over the power bench: 1.21 V on the tail device at slow_cold.
   * - S3
     - The bias block's Xqv at 2.00 V with its full current on the return from a brownout: the constant PMOS line lagged the 1 ns supply step and the summing node surged.
     - real overstress on every dip
     - The constant line is held at VCC while SOK is low, so every mirror restarts on the return (branch).
     - dips at fast_cold: brownout row 1.48 V.
   * - S4
     - VB_IN kept charged through a dropout; on the return it reached 0.87 V before HOLD rose, and the quads conducted at 2.38 V and 5 % of their current.
     - real overstress on a dropout
     - 0.3 pF from HOLD to VCC, a 40 um pull-down on VB_IN, and the pairs' collectors held at 0.4 VCC by a divider bypassed to VCC while HOLD_VM is up (branch).
     - dips at fast_hot: dropout row 1.41 V.
   * - S5
     - The pass device was not held off at 2.0 V: a 4 um pull-up lost to the error amplifier's boosted tail, PASS_G 0.9 V below VCC.
     - the mechanism of S1
     - Open. A 40 um pull-up delayed VREF_D at slow_hot by 15 ns and failed settles, and was undone.
     - Dips bench: PASS_G within 0.5 V of VCC while SOK is low.
   * - S6
     - The detector's threshold moves from 2.33 to 2.86 V over the corners, and turns back on at 2.95 V at slow_cold against a 3.135 V supply.
     - a supply droop mutes the channel
     - Open. A flat reference for the detector and deliberate hysteresis.
     - Bias-block supply sweep at five corners.
   * - S7
     - On the dropout's 1 ns fall the buffer cascode reads 1.57 to 1.61 V for under 0.1 ns at 2 to 3 % of its current, with negative base current.
     - displacement on an edge
     - Open. The dips rows judge each recovery from VCC's return, not the fall.
     - dips bench listing.
   * - S8
     - At slow_hot the input pairs turned on at 1.51 V with 6.7 uA, because a hot idle quad leaves their collectors near VCTL less 0.4 V.
     - startup_vce at slow_hot
     - The pairs' collectors held at 0.4 VCC until HOLD_VM falls (branch).
     - power at slow_hot: startup_vce 1.43 V.
   * - S9
     - No bench held HOLD_VM to letting go.
     - a stuck bleed would pass
     - HOLD_VM joined the release rows of both benches (branch).
     - startup_release at slow_hot 0.002 V.
   * - S10
     - QSUP sat saturated at DC, and the headroom bench's transient failed its first time point on it.
     - a bench that cannot run
     - A clamp follower holds QSUP's collector within 0.2 V of its base (branch).
     - headroom at four corners, vcb_min -0.27 V at slow_hot.
   * - S11
     - The channel's operating point fails gmin stepping at slow_cold (11 137 iterations against 431 for the landed design) and, with the sweep's codes, at slow_hot. ngspice then stands in with the sign-off's transient operating point, whose 20 ns supply ramp stays in force for every later analysis of the deck: the next operating point converges with every source at 0 V, the sweep at slow_cold reads -496 dB, and the headroom bench's transient fails at its first time point. Forcing the stack top or the constant PMOS line lets it converge; removing the whole start-up section does not.
     - the sign-off cannot run
     - Open. The rework stays on its branch. A reference core whose operating point does not depend on the start-up's branches of the constant line, shown by operating points over every state and every mismatch sample, comes first.
     - One operating point of the power bench's netlist at each corner; sweep_phase at slow_cold.
