=====================
halquad design review
=====================

1. Review
=========

The plan was reviewed before any circuit work by reading and hand calculation against the specification and the locked limits. Each finding below names the failing case, its severity, the fix now in the design, and the test or run that covers it with the figure that run gave. Figures come from schematic runs with estimated wire loads; none is from an extracted layout yet. Where a run covers only the typical corner so far, the table says so, and the row stays in signoff/pending until it has run at every corner.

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
     - quad_28_nominal and quad_39_nominal at five corners: worst 2.77 degrees at 28 GHz (slow_cold) and 2.30 degrees at 39 GHz (fast_cold), met. Under mismatch see case R1.
   * - D2
     - One-device input pairs load the filter taps with about 1 fF sigma.
     - costs quad rows
     - Each input-pair transistor is four separate Nx1 instances with their own ballasts (hq_core, read from the netlist). The kit draws 10 % of area per instance whatever its Nx, so more instances add absolute capacitance mismatch; see case R1.
     - quad_28 and quad_39, tt, 30 samples: worst 6.9 degrees at 28 GHz (slow_cold and slow_hot) and 4.9 degrees at 39 GHz (fast_cold), unmet, and samples fail to converge at the hot corners; pending.
   * - D3
     - Three Vbe and a bipolar tail do not fit in 3.135 V at -40 C.
     - blocks the design
     - sg13_lv NMOS tails near 0.28 V, combiner bases on VCC, VREF_D = VCC - d with d rising with temperature.
     - Bias block bench: d = 0.026, 0.129 and 0.247 V at -40, 27 and 85 C (tt models). headroom: vce_max 1.30 V at tt, 1.61 V at fast_hot on the beam A input pair, unmet at the fast corners; smallest Vcb -0.42 V at fast_cold.
   * - D4
     - Bias sinks from nodes near VCC put 3 V across an npn13G2.
     - costs vce_max
     - Sinks near VCC are sg13_hv NMOS; the beta helper has a 60 kohm collector resistor; a 5 kohm resistor drops the reference collector.
     - headroom probes all 127 npn13G2 instances: vce_max 1.30 V at tt, 1.61 V at fast_hot on the beam A input pair, unmet at the fast corners; smallest Vcb -0.42 V at fast_cold.
   * - D5
     - The settles row read the differential output only, and a bypass returned to ground delayed a bias line.
     - costs stability evidence
     - Single-ended peak-to-peak over every output, tail and bias node after a supply ramp and a kick; bias_margin row for the compensation loop.
     - power: 0.97 mV at tt, 2.09 mV at slow_hot, unmet at slow_hot, fast_hot and fast_cold. bias: phase margin 88.2 to 88.6 degrees at all five corners, met.
   * - D6
     - Fixed tails, worst-case re and a 32 GHz filter leave gain_mean_39 at -3 dB at slow_hot.
     - costs gain_mean_39
     - Shunts of 550 pH tuned in the channel, modulator pairs at 3 mA a side, lighter ballasts.
     - sweep: gain_mean_39 +0.29 dB at tt and -4.70 dB at slow_hot, unmet at slow_hot; gain_mean_28 -0.78 dB at slow_hot, met.
   * - D7
     - Diode loads and quad devices at unequal current density compress the DAC weight.
     - costs gain and phase rows at cold
     - Diode loads two Nx1 instances at 0.25 mA each, quad transistors three Nx2 instances at 0.5 mA each: 0.25 mA per Nx in both.
     - DAC block bench, tt: DC weight error 0.014 (0.0030 about its fitted scale). sweep at slow_cold: rms phase error 1.06 and 1.12 degrees, rms gain error 0.84 and 0.88 dB, met.
   * - D8
     - With the input unterminated, the modulator pairs compress near -16 dBm.
     - costs the stretch row ip1db_28
     - Input unterminated, pairs at 3 mA a side.
     - p1db, tt: -17.4 dBm against the -15 dBm stretch limit, printed.
   * - D9
     - The noise budget credited the buffer; the modulator and filter noise dominate.
     - costs nf rows at slow_hot
     - Buffer loads near 220 ohm with 3.6 ohm ballasts; nf_28 14.2 dB and nf_39 17.5 dB at slow_hot (11.1 and 12.9 dB at tt); nf_39 unmet at slow_hot referred to the 100 ohm source at 290 K at every corner (noiseless source and load resistors, 290 K source noise added).
     - sweep: nf_28 14.2 dB and nf_39 17.5 dB at slow_hot (11.1 and 12.9 dB at tt); nf_39 unmet at slow_hot.
   * - D10
     - VCASN had no source and the top listed six inductors.
     - blocks the first landing
     - hq_bias drives VCASN; four centre-tapped inductors.
     - sweep, tt: steps_typ 1.37 degrees, met; steps at every corner 2.14 degrees at most.
   * - D11
     - F1 with both second-stage capacitors changed improves 28 GHz and moves no figure of the model.
     - fault requirement unmet
     - F1 changes only the two Q-side capacitors of stage 2: 11.7 degrees at 28 GHz and 10.8 at 39 GHz on the tt schematic.
     - faults: F1 caught by quad_28_nominal, 10.1 to 13.2 degrees over the five corners, and by the model's own row model_quad_28 (R17); F2 caught by steps_typ, 24.8 degrees at tt.
   * - D12
     - Planted faults rerun rows at every corner, pushing CI past 30 minutes.
     - costs the CI aim
     - Noise on the sweep's own runs; F1 on a nominal quadrature row (five runs), F2 on steps_typ (one sweep).
     - CI wall time: about 75 minutes for the sign-off on 8 cores, against the 30 minute aim, because non-converging mismatch samples each run a full homotopy; unmet.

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
     - sweep, tt, 3 samples: rms phase error 2.56 and 8.48 degrees at 28 GHz (8.29 at 39 GHz) in two samples, the third not converging; unmet, still open and pending.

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
     - steer_block bench, 30 seeds at tt: 0.97 to 0.85 LSB sigma at code 0 without the resistors (0.56 with them). phase_rms_28_mismatch and phase_rms_39_mismatch, 3 samples at tt: 6.36, 5.08 and 4.61 degrees at 28 GHz, 6.22, 5.06 and 4.60 degrees at 39 GHz against 7; met.
   * - R3
     - The VREF_D regulator had 41 degrees of margin at slow_hot and no bench; the replica loop had none either.
     - blocks stability evidence
     - Every loop has a pair of break ports in hq_bias; the loop bench (tools/loopgain.py) opens each in turn with the channel as its load; Miller capacitor 0.9 to 2.7 pF.
     - bias: loop_margin at least 59.1 degrees (fast_hot), bias_margin at least 87.9 degrees, with the corner supplies (R16). settles: 0.65 mV at tt, 9.9 mV at slow_hot against 1 mV, pending with three attempts (doc/notes/settles.md).
   * - R4
     - VREF_D = VCC - d put the supply and sheet spread on the input pairs: 1.61 V at fast_hot.
     - blocks vce_max
     - VREF_D = VB_IN + Vbe + 0.9 V, the allowance a flat, ratio-set current in rppd; the supply spread lands on the quads.
     - headroom: vce_max 1.49 V at fast_cold against 1.5 V (1.24 V at tt); met.
   * - R5
     - The headroom bench held states 4 and 20, 28 mV below the worst case.
     - makes vce_max optimistic
     - Every cell at the largest code magnitude of either table (I and Q cells separately).
     - headroom prints code_magnitude_i and code_magnitude_q: 15 and 15 with the current tables.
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
     - every corner and all 150 quadrature samples and 3 sweep samples converged. Wall time 1644 s on 8 cores, 175 CPU minutes with the model bench, still over the 150 allowed (doc/notes/cpu-budget.md).
   * - R9
     - Nominal quadrature error up to 2.8 degrees and the pairs' area draws give 6.9 degrees in the worst of 30 samples.
     - blocks quad_28, quad_39
     - Not fixed. Retuned poles, heavier ballasts, a lower filter impedance and a lower second stage were tried (doc/notes/quad-spread-study.md); none keeps the 39 GHz gain. Buffered taps and a third stage are the candidates for a reviewed architecture change.
     - quad: worst of 30 samples 7.30 degrees at 28 GHz and 6.25 at 39 GHz (slow_cold) against 4; nominal 2.85 and 2.02 degrees; pending.
   * - R10
     - gain_mean_39 -4.7 dB and nf_39 17.5 dB at slow_hot.
     - blocks gain_mean_39, nf_39
     - Modulator tails at 2 Iref - Vbe/R, buffer tail on a Widlar cell; 470 pH shunts were tried and undone because nf_28 then failed (doc/notes/gain-39-slow-hot.md).
     - sweep: gain_mean_39 -5.13 dB and nf_39 18.3 dB at slow_hot (-0.72 dB and 13.4 dB at tt); pending with three attempts.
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
     - power at tt: 122.7 mW against 130 mW.

The crossed corners (slow process cold at the high supply, fast process hot at the low supply, and passives against transistors) were run once outside CI by `make crossed`, recorded in results/crossed.txt: the quadrature, headroom, loop, power and phase-sweep benches, without mismatch, on the design of this table. Every bench reached its operating point at all six. quad_28_nominal stays at most 2.90 degrees (slow_cold_high), vce_max at most 1.48 V (fast_wcs_cold), vcb_min at least -0.29 V (slow_bcs_cold), loop_margin at least 59.3 degrees (fast_hot_low, from the rerun of make crossed after the fix of R16) and steps_typ_phase at most 1.98 degrees. Two rows miss there as they do at the locked slow and hot corners: settles at all six (1.33 to 3.11 mV against 1 mV) and the 39 GHz mean gain at slow_bcs_hot (-5.47 dB) and slow_bcs_cold (-3.09 dB) against -3 dB; both are listed in signoff/pending (crossed_settles, crossed_gain_39). The power bench gives 156.7 mW at fast_wcs_hot, which the power limit, set at tt only, does not judge.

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
     - model bench at the corner grid: three supplies gave identical figures before the fix and differ after it. bias at slow_hot after the fix: 88.0 and 69.5 degrees.
   * - R17
     - The model's own figure must follow the filter fault, as the plan's D11 requires.
     - fault requirement
     - Own row model_quad_28 (the model's quadrature error at 28 GHz, at most 4 degrees, tt) and a second fault entry with F1's patch.
     - model bench at tt on a patched copy: model quadrature 13.8 degrees, model rms phase error 7.99 degrees against the transistors' 8.05; without the patch 1.05 degrees.
   * - R18
     - The model bench pays for its own transistor runs at every corner: 38 operating points and a Verilator build of 66 s, about 20 CPU minutes a sign-off.
     - costs cpu_budget
     - Six fit points in one deck with both bands from one ac each; the Verilator build without unrolling and at -O0 (14 s, same output text); the CI p1db bench moved to the cheaper record deck (172 s against 1044 s, -17.51 against -17.52 dBm).
     - model bench: 150 to 250 s of CPU a corner in make corners.
   * - R19
     - The two F1 fault entries build the layout at the same time, and the kit's PCell library writes and deletes one fixed temporary file as it loads (doc/notes/pycell-temp-file.md).
     - fails CI at random
     - make core-gds gives each build its own temporary folder.
     - clean-clone CI of 5b25584: f1_ppf_q_caps_model's build failed. Six builds at once: 8 of 18 failed before the fix, 0 of 18 after it.
