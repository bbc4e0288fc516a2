* ---------------------------------------------------------------------------
* codes_zero.inc    all code pins of both beams at zero
* ---------------------------------------------------------------------------

alter @vai4[dc] = 0
alter @vai3[dc] = 0
alter @vai2[dc] = 0
alter @vai1[dc] = 0
alter @vai0[dc] = 0
alter @vaq4[dc] = 0
alter @vaq3[dc] = 0
alter @vaq2[dc] = 0
alter @vaq1[dc] = 0
alter @vaq0[dc] = 0
alter @vbi4[dc] = 0
alter @vbi3[dc] = 0
alter @vbi2[dc] = 0
alter @vbi1[dc] = 0
alter @vbi0[dc] = 0
alter @vbq4[dc] = 0
alter @vbq3[dc] = 0
alter @vbq2[dc] = 0
alter @vbq1[dc] = 0
alter @vbq0[dc] = 0
