# Steering offset of the DAC and quad under mismatch

Each DAC's diode loads and its quad form a translinear loop, so the kit's area draw on every npn13G2 instance (10 % sigma whatever its Nx) becomes a fixed offset in the control voltage. The offset moves every state of the beam by the same vector, which gave the 8.5 degree rms phase error of one mismatch sample of the first cut.

## 1. Cause

The first cut had two Nx1 diode loads a side at 0.25 mA each and three Nx2 instances for each quad transistor, all without emitter resistors. The block bench benches/blocks/steer_block.sp holds one hq_dac and one hq_vm cell driven by ideal input-pair currents, and reads the dc split of both quad pairs from the collector currents. Over 30 fixed seeds at tt with every kit mismatch section, the offset at code 0 was 0.97 LSB sigma, close to the 0.92 LSB of the hand estimate. The diode loads set most of it, because only two draws a side average there. MOS mismatch in the DAC's current sources adds about 0.01 LSB (a run with MOS mismatch alone).

## 2. Change

Each quad transistor is now six separate Nx1 instances, at the same 0.25 mA per instance as the diode loads. Every diode load and every quad instance has its own rppd emitter resistor (w = 2 um, l = 0.53 um, b = 0, 104 ohm with its heads), which drops 26 mV at 0.25 mA. Equal drops at equal density keep the dc weight law, and the drop enlarges the control-voltage step of one code against the area draws. The diode count and the DAC current are unchanged, so the supply current is too. The quads now keep the kit's self-heating, as the diode loads do.

## 3. Results

The block bench gave the following figures at tt, 27 C. The offsets are sigmas over seeds 1 to 30 (`FIGURES='^offset' tools/blockrun.sh benches/blocks/steer_block.sp mismatch`), and the law figures come from the nominal run (`tools/blockrun.sh benches/blocks/steer_block.sp tt`). The small-signal offsets are the 28 GHz share at code 0, at magnitude 10 and at magnitude 15 of a mismatched cell, in per cent of its full-scale share. The first column was run with the same bench on the first cut's netlists, with its quad list set to three instances.

| Figure | First cut | Six Nx1, no resistor | Six Nx1, 104 ohm (built) | Six Nx1, 210 ohm |
|---|---|---|---|---|
| dc offset at code 0, LSB sigma | 0.97 | 0.85 | 0.56 | 0.40 |
| dc offset at magnitude 10, LSB sigma | 0.69 | 0.57 | 0.43 | 0.34 |
| dc offset at magnitude 15, LSB sigma | 0.21 | 0.15 | 0.15 | 0.14 |
| 28 GHz offset at code 0, % of full scale | 6.5 | 5.5 | 2.5 | 1.4 |
| 28 GHz offset at magnitude 10, % of full scale | 5.9 | 4.9 | 3.5 | 2.5 |
| 28 GHz offset at magnitude 15, % of full scale | 2.6 | 2.0 | 3.3 | 4.0 |
| dc law error, LSB | 0.26 | 0.07 | 0.09 | 0.09 |
| 28 GHz share at magnitude 15 | 0.863 | 0.878 | 0.780 | 0.705 |
| 28 GHz share slope at code 0, against 1/16 a code | -3.2 dB | -2.7 dB | -7.3 dB | -10.3 dB |
| quad emitter level at code 0 | 1.459 V | 1.462 V | 1.410 V | 1.356 V |

The dc offset fell from 0.97 to 0.56 LSB sigma, short of the 0.4 LSB aimed at. A drop of I R shrinks the effect of the draws only by (VT + I re)/(VT + I re + I R), about 0.56 for one VT, because the kit scales each instance's internal emitter resistance (28.5 ohm at Nx1) with its area draw. The 210 ohm column comes from a trial netlist whose instance order, and so whose draws, match a 104 ohm trial at 0.58 LSB, and the ratio of 0.69 between the two is the ratio of that factor. An offset of 0.4 LSB needs a drop of about 52 mV (210 ohm), two VT.

The small-signal share is what turns a state, and there the built design cuts the offset by 2.6 at code 0 and by 1.7 at magnitude 10. Near full scale the offset grows, because the resistors limit the conductance of the conducting device while the nearly-off device still follows the control voltage's offset exponentially. The full-scale states take that growth mostly as a gain error.

## 4. Costs

The resistors compress the small-signal share most near code 0, so the 28 GHz weight law bends upward. It loses 0.88 dB at full scale and 4.1 dB in its slope near zero. The code chooser absorbs the bend at typical, and the new tables use codes up to 15 with a predicted mean gain of 3.40 dB at 28 GHz and 0.18 dB at 39 GHz (2.59 and 0.29 dB before). The bend moves with temperature, because VT does and the resistors do not. The share at magnitude 10 moves by -1.10 and +0.67 dB from 27 C to -40 and 85 C (-0.58 and +0.29 dB before), so the typical tables fit the cold and hot corners less well.

Each drop of I R comes off the input pair's collector twice, once in the diode load and once in the quad, so the pair's Vce falls by about 50 mV at tt and the quad's Vce rises by about 25 mV. The VREF_D allowance of the bias block must cover it. The dc law error fell from 0.26 to 0.09 LSB, because diode loads and quads now heat alike and share their drops.

## 5. Channel

The state sweep was run once at tt with its three fixed-seed mismatch samples (`signoff sim signoff/halquad.toml sweep --corner tt -j 2`), after `make codes` had rechosen the tables. The following table compares it with the first cut's typical record (results/typ.txt) and the first cut's mismatch samples in the pending list.

| Run | Phase rms 28 / 39 GHz | Mean gain 28 / 39 GHz | Noise figure 28 / 39 GHz |
|---|---|---|---|
| first cut, nominal | 0.50 / 0.41 deg | 2.59 / 0.29 dB | 11.1 / 12.9 dB |
| first cut, mismatch samples | 2.56 and 8.48 / 2.57 and 8.29 deg, one sample without an operating point | - | - |
| built, nominal | 1.12 / 0.82 deg | 3.33 / -0.04 dB | 9.4 / 11.2 dB |
| built, seed 2 | 2.41 / 2.20 deg | 3.19 / 0.29 dB | 9.9 / 11.2 dB |
| built, seeds 1 and 3 | no operating point | - | - |

The nominal phase error rose from 0.50 to 1.12 degrees although the chooser predicted 0.43 degrees. The measured states depart from the superposition of the single-cell sweeps by up to 2.5 degrees where both cells sit at large codes. The quad emitters now present 20 to 28 ohm to the input-pair collectors, against 11 to 13 ohm before, and the impedance moves more with code. One cell's code may therefore reach the other cell through the input pairs' collector-base capacitance and the filter taps, but this path was not isolated. Power at tt is 121.4 mW (`signoff sim signoff/halquad.toml power --corner tt -j 1`), as before.

## 6. Operating point with the quads' self-heating

Seeds 1 and 3 of the sweep reached no operating point. In both logs the thermal node received NaN during dynamic gmin stepping ("The temperature limiting function received NaN"), true gmin stepping and source stepping failed, and the transient operating point stopped with "Error: Transient op failed, timestep too small". Each run then ran into the 30-minute limit. The same two netlists with selft=0 on the quad instances alone, and the same draws, converged in dynamic gmin stepping (6 s for the operating point) and gave 1.98 and 1.90 degrees at 28 GHz and 1.51 and 1.39 degrees at 39 GHz. The failure therefore comes from the quads' self-heating, which must stay on, and not from the resistors. The phase rows under mismatch stay pending until the channel's operating point converges with every thermal node in place.

## 7. Open points

Three choices are left to the plan. A drop of two VT meets 0.4 LSB but doubles the compression and the headroom cost. Resistors in the quads that are bypassed at RF would keep the dc law and the offset reduction while leaving the small-signal law and the emitter impedance of the first cut, at the price of one capacitor per quad instance on the input-pair collector node. Four diode loads a side at half the density, with twelve quad instances per transistor, would keep the DAC current and divide the diode draws by the square root of two, at the cost of quad capacitance and fT.

## 8. In the channel

In the whole channel the resistors did harm that the block bench could not show. They raise the input pairs' collector impedance, and by an amount that changes with the code, so each pair's Cbc loads its filter tap differently as its beam steps. `signoff run signoff/halquad.toml` with the resistors in gave cross_phase_28 of 1.85 to 2.48 degrees at the five corners (limit 1.5, 0.57 degree without them), cross_gain_39 up to 0.29 dB (limit 0.25) and quad_28_nominal up to 6.5 degrees (limit 4, 2.9 degrees without them). The resistors were taken out of diodes and quads; the six Nx1 quad instances stay, which gives 0.85 LSB sigma at code 0 with the small-signal law of the first cut, and the first cut's tables. phase_rms_28_mismatch and phase_rms_39_mismatch are judged on that design.

| Attempt | Offset at code 0, LSB sigma | Result in the channel |
|---|---|---|
| first cut, two Nx1 diodes and three Nx2 quad instances | 0.97 | 8.48 degrees rms phase error in one of three samples |
| six Nx1 quad instances, 104 ohm in every diode and quad emitter | 0.56 | cross_phase_28 and quad_28_nominal fail at every corner |
| six Nx1 quad instances, no resistors (built) | 0.85 | phase_rms_28_mismatch and phase_rms_39_mismatch met: 6.36, 5.08 and 4.61 degrees at 28 GHz, 6.22, 5.06 and 4.60 degrees at 39 GHz in the three samples |

A capacitor across each quad resistor would keep the dc offset cut and give back the small-signal impedance; it is the next attempt.
