# Bias block rebuilt for ground-referenced levels

The first cut's VREF_D followed VCC minus an IREF x rppd drop, so the input pairs took the whole supply and sheet spread (1.61 V at fast_hot), and its regulator and replica loops stalled the channel's operating point.

## Changes

| Level | First cut | Now |
|---|---|---|
| VREF_D | VCC - d, d = IREF x rppd | VB_IN + Vbe + 0.85 V, the allowance being (Vbe/R + Vt ln 16/R) in an rppd, flat with temperature and free of the sheet spread |
| modulator tails, DACs | IREF, constant | 2 IREF - Vbe/R: about +20 % at slow_hot, -26 % at fast_cold |
| buffer tail, VB_CAS drop | IREF | Vt ln 8/R (Widlar cell), so the buffer keeps its gm when hot and its load drop tracks VB_CAS |
| VB_CAS | tap of the VREF_D chain | VCC - 0.9 V from the buffer's own current in rppd |
| VB_CB (combiner bases) | VCC | VCC - 0.22 V at 27 C, rising with the tail current |
| VB_BUF | VB_IN | VB_IN + 0.2 V from the flat current in rppd, so the buffer tail keeps its drain voltage |

## Failures met on the way

| Symptom | Cause | Fix |
|---|---|---|
| Vcb -0.46 V on the Vbe/R device | its base sits 2 Vbe up while its collector was on the 1.1 V sense node | both allowance halves sink from a PMOS diode near VCC and are mirrored to the sense node |
| Vce 1.75 V on the Widlar devices | collector on that PMOS diode | 30 kohm and 15 kohm collector resistors |
| Vcb -0.40 V on the beta helper at slow_cold | 75 kohm collector resistor | collector on an sg13_hv PMOS diode about 1.4 V below VCC |
| buffer pair 1.52 V at fast_cold, Vcb -0.31 V at slow_hot | the buffer's drops followed the sheet spread in opposite senses | VB_BUF lift and VB_CAS drop from ratio-set currents |
| VREF_D loop margin 32 degrees at tt | 0.9 pF Miller capacitor | 2.7 pF |
