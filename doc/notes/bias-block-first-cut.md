# Bias block: failures met in its first cut

Each item was found in the block bench (benches/blocks/bias_block.sp) or the loop bench (benches/bias.sp) at tt unless noted.

## Reference collector over 1.5 V

With a beta helper the reference collector sits two Vbe above ground, up to 1.75 V when cold. A 5 kohm resistor between IREF and that collector takes about 0.5 V off it.

## Slow power-up of VREF_D

With 20 uA in the error amplifier and the bypass returned to VCC, the pass-device gate followed VCC up, the 4 mA load pulled VREF_D negative and recovery took over 100 ns. A 100 uA tail, a 0.9 pF Miller capacitor, the bypass returned to ground and faster bias lines fixed it.

## VB_IN start-up stall

VB_IN was pulled below ground at start-up and dragged the mirror's base line down through a bleed transistor's base-collector junction. The bleed moved to an sg13_hv NMOS, and half of the replica-loop capacitor now returns to VCC so the follower gate starts near its working level.

## VCASN too slow

An RC of 44 kohm and 3 pF did not settle in 100 ns. It was replaced by an sg13_hv NMOS diode and 6 kohm.

## Helper-loop margin at 85 C

The margin was 37 degrees before the Miller capacitor and a 0.3 pF capacitor across the divider were added; it is now 88 degrees.

## Still open

d follows the rppd spread because it comes from IREF times a resistor, so at ss it is 0.126, 0.245 and 0.362 V at -40, 27 and 85 C. VB_IN is off by +29 mV at ss and -26 mV at ff for the same reason. Two mirror transistors exceed 1.5 V Vce for a few nanoseconds during the supply ramp while they carry no current.

## VCASN settling in the channel

The channel's power bench at tt showed VCASN still moving by 7 mV peak-to-peak at 95 to 100 ns, with the DAC control nodes and VREF_D following it by about 2 mV. The block had been designed for 1 pF of load, but the sg13_hv cascodes of four DACs present about 12 pF, and the 50 uA diode with 6 kohm had a time constant near 100 ns. The VCASN branch now runs at 400 uA with an eight times wider diode and 750 ohm, which keeps the level and cuts the source to about 1 kohm.
