# DAC steering with fewer transistors

Each of the four DACs had 99 MOS instances, 50 of them static select logic: a NAND and an inverter for each copy of each bit, driving that copy's switch pair. A PSP instance costs about 12 us a Newton iteration, so the DACs' 396 instances were most of the channel's cost per iteration.

## Design

Each bit still has two equal copies, a and b, and each branch still has its own hv cascode. Copy a goes to the sign's side, and copy b goes to the sign's side when the bit is set and to the other side when it is clear. A clear bit then puts one copy on each side and a set bit both on the sign's side, as before, so the weights and the constant total are those of the first cut. Copy a no longer depends on its bit, so the a copies of all four bits are one source of 15 unit currents (75 fingers) with one switch pair. The kit's MOS mismatch scales with the whole device area, so this source draws as the sum of four separate copies would.

Copy b passes two switches in series: the bit's pair (D_k and its complement) and then a pair driven by the sign and its complement. Copy a passes an always-on switch and then its sign pair, so both copies see the same two drops. Only the sign's two inverters and four bit inverters remain. The sign and its complement each drive 180 um of switch gate, so both come from 8 and 4 um inverters and the pin sees one of them. A DAC has 63 instances against 99, and the channel, with the HOLD latch of hq_bias, 330 MOS instances against 471.

## Before and after

The following table compares the DAC block bench (benches/blocks/dac_block.sp, `tools/blockrun.sh benches/blocks/dac_block.sp tt` and `ss`) on the first cut and on this design. The per-code currents agree within 1 nA and the per-code shares within 1e-6.

| Figure | tt, before | tt, after | ss, before | ss, after |
|---|---|---|---|---|
| weight_error_max | 0.308764 | 0.308764 | 0.337521 | 0.337521 |
| weight_scale | 0.608328 | 0.608328 | 0.573421 | 0.573421 |
| dac_weight_error_max | 4.5e-5 | 4.5e-5 | 5.4e-5 | 5.4e-5 |
| rf_weight_scale_28ghz | 0.308138 | 0.308139 | 0.270437 | 0.270438 |
| total_current_mean_ua | 503.438 | 503.439 | 504.010 | 504.011 |
| settle to 1 % after a sign step to -15 / +15, ns | 9.6 / 9.6 | 8.7 / 10.9 | 8.5 / 8.6 | 7.8 / 9.7 |
| largest lv node voltage over the sign steps, V | 1.264 | 1.291 | 1.269 | 1.284 |

The steering block bench (benches/blocks/steer_block.sp, one DAC and one modulator cell) gives the offset at code 0 over 30 fixed seeds with every kit mismatch section (`FIGURES='^offset' tools/blockrun.sh benches/blocks/steer_block.sp mismatch 30`): 0.59 LSB mean and 0.79 LSB sigma before, 0.55 and 0.83 after. The diode loads and quads set this spread, and the DAC's own draws differ from seed to seed between the two netlists, so the two agree within the sampling error of 30 seeds. The steering bench had lost its hq_vm port VB_CB; it now ties VB_CB 0.22 V below VCC.

In the channel, the sweep without noise at the five corners gives the same figures to the printed digit at tt and the fast corners. At slow_cold and slow_hot the mean gains rise by 0.001 to 0.003 dB and the phase figures move by at most 0.0004 degree. At ss, -40 C and VDD_LV 1.08 V the DAC alone carries 0.05 % more current in all and 0.02 % more in every weight, because two switches of twice the width drop a little less than one (a DAC-only deck with the diodes replaced by 2 V sources). Every weight scales alike, so the phase does not move.

## Failures met on the way

| Symptom | Cause | Fix |
|---|---|---|
| 107 nA of offset at code 0 at ss, -40 C and VDD_LV 1.08 V, +-0.002 LSB by sign, where the first cut had none | copy a passed one switch and copy b two, so the merged a source sat at another drain voltage than the b sources it balances | an always-on switch ahead of copy a's sign pair; 0.3 nA left |
| sign edges of 0.9 to 1.7 ns and a sign step 2.3 ns slower to settle (design review C2) | one minimum inverter drove 180 um of switch gate, and the pin the other 180 um | two 8 and 4 um inverters for the sign and its complement |

## Sign-off rows that moved

The DAC rebuild, the HOLD latch (doc/notes/startup-order.md) and the quad bench's committed states (doc/notes/quad-states.md) landed together. The following table gives every row whose printed figure moved between the timed sign-off runs of 2026-12-20 and 2026-12-21, with the change that moved it, from power bench runs of each step at the five corners (`signoff sim signoff/halquad.toml power --corner C`). Every other row gives the same figure to the printed digit.

| Row | 2026-12-20 | 2026-12-21 | Moved by |
|---|---|---|---|
| nf_28, slow_hot | 13.96 dB | 13.95 dB | the DAC rebuild, which raises the slow corners' gains by up to 0.003 dB |
| settles, slow_hot | 0.54 mV | 0.55 mV | the DAC rebuild: 0.539 mV before, 0.543 mV with the first cut, 0.548 mV with the buffered sign; the keeper did not move it |
| loop_margin, fast_cold | 56.7 deg | 56.5 deg | the DAC rebuild and the latch together; they were not run apart here (60.91 to 60.78 deg at tt) |
| startup_vce, slow_hot | 1.48 V | 1.49 V | both: 1.4805 V before, 1.4833 V with the DAC rebuild and a strong keeper, 1.4905 V with the 1 x 8 um keeper |
| startup_release | 0.013 V | 0.012 V | the latch, which pulls HOLD lower |
| phase_rms_28_mismatch, phase_rms_39_mismatch | 6.35 / 6.22 deg | 5.04 / 4.98 deg | the samples: with other MOS instances in the DACs the fixed seeds draw other values for the devices that follow them in the netlist |
| quad_28, quad_39 | 7.34 / 6.23 deg | 7.90 / 6.69 deg | the committed states, and the samples as above |
| quad_28_nominal, quad_39_nominal | 2.86 / 2.02 deg | 3.41 / 2.15 deg | the committed states |
