# DAC: failures met in its first cut

Each item was found in the block bench (benches/blocks/dac_block.sp) at tt.

## Shared cascode per side

One sg13_hv cascode per side moved the source drains with code by up to 0.12 V, which at 16 to 20 %/V of output drift gave several per cent of weight error. Every branch now has its own cascode, and the DC law error is 1e-4.

## Reference diode ratio

A plain reference diode sat at a higher drain voltage than the output sources and left the bit currents 4.3 % low. Switch and cascode replicas above the diode fixed the 16:5 ratio.

## RF weight compression in the quad

The quad's emitter resistance (28.5 ohm per Nx1) compresses the small-signal share, so code 5 gives 0.235 at 28 GHz against 0.3125. No diode law cancels it. The code chooser absorbs it, because it picks codes from the characterised channel rather than from the ideal law.
