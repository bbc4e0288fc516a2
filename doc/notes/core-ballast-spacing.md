# Ballast implant too close to the HBT substrate ring

The first DRC run of the drawn core found 128 violations of pSD.b (pSD space 0.31 um) and 32 of EXTB.c (EXTBlock space to pSD 0.31 um), one pair at the foot of every ballast.

## Cause

The ballast was placed 1.3 um above the HBT's TRANS layer, clear of rule npnG2.d1 (0.9 um from GatPoly and SalBlock to TRANS). The npn13G2 cell's substrate ring, however, reaches 0.9 um further up than TRANS in pSD, so the ballast's pSD and EXTBlock came within 0.22 um and 0.20 um of it.

## Fix

The ballast was moved 0.25 um further from the device (1.55 um above TRANS), which leaves 0.47 um of pSD space and 0.45 um from EXTBlock to the ring. DRC was then clean.
