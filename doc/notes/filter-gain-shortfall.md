# Filter and channel gain short by 14 dB at first cut

The first channel run (benches/blocks/chain_block.sp, tt, ideal bias and control voltages) gave -11 dB at 28 GHz and -5 dB at 39 GHz, against a planned +4.5 and +2.5 dB.

## Cause

The filter was sized at 100 ohm with 300 pH shunts. Its output nodes carry the eight input-pair bases, so the 300 pH shunts resonated near 45 GHz and the filter lost 8 dB at 28 GHz. The 100 ohm input also loaded the buffer's 220 ohm collectors down to a loss. The modulator pairs carried 57 ohm ballasts (14 ohm a side), which halved their transconductance.

## Fix

A sweep of filter impedance, shunt inductance, ballast and output inductance in the same bench settled on a 200 ohm filter (31.2 fF and 18.7 fF for the 25.5 and 42.5 GHz poles), 550 pH shunts, 22 ohm modulator ballasts, 14 ohm buffer ballasts and 1.3 nH output inductors. The chain then gave about +3.5 dB at both bands with an I-only weight of 0.9. Note that the filter's output node is narrowband, because its 200 ohm source and the base load set a pole well below the band, so the shunt value trades 28 GHz gain against 39 GHz gain.
