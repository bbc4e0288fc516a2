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
     - faults: F1 caught by quad_28_nominal, 10.1 to 13.2 degrees over the five corners; F2 caught by steps_typ, 24.8 degrees at tt.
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
