# Input-pair ballasts below the kit's least rppd length

The first extraction of the drawn core failed LVS on all 32 ballasts: the schematic gave rppd w=8u l=0.4u and the layout held w=8u l=0.5u.

## Cause

The kit's rppd PCell has a least length of 0.5 um. Asked for 0.4 um, it prints "Length < 0.5" and draws 0.5 um, and the DRC deck's rule Rppd.e (SalBlock length at least 0.5 um) forbids a shorter body drawn by hand. No rppd of 0.4 um length can be both clean and matched.

## Fix

The ballasts became w=9.2u l=0.5u in spice/hq_core.sp. An ngspice op of both sizes at res_typ gives 21.75 ohm for the old size and 21.73 ohm for the new one, so the circuit keeps its 22 ohm ballast. The layout then matched.
