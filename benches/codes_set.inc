* ---------------------------------------------------------------------------
* codes_set.inc    drive both beams' code pins for one state each
* ---------------------------------------------------------------------------
* Control-language lines. Expects $lvl (VDD_LV level), $ka and $kb (states
* of beam A and B) and the current table in the const-plot vectors ti4..ti0
* and tq4..tq0.

let code_level = $lvl*ti4[$ka]
set code_value = "$&code_level"
alter @vai4[dc] = $code_value
let code_level = $lvl*ti3[$ka]
set code_value = "$&code_level"
alter @vai3[dc] = $code_value
let code_level = $lvl*ti2[$ka]
set code_value = "$&code_level"
alter @vai2[dc] = $code_value
let code_level = $lvl*ti1[$ka]
set code_value = "$&code_level"
alter @vai1[dc] = $code_value
let code_level = $lvl*ti0[$ka]
set code_value = "$&code_level"
alter @vai0[dc] = $code_value
let code_level = $lvl*tq4[$ka]
set code_value = "$&code_level"
alter @vaq4[dc] = $code_value
let code_level = $lvl*tq3[$ka]
set code_value = "$&code_level"
alter @vaq3[dc] = $code_value
let code_level = $lvl*tq2[$ka]
set code_value = "$&code_level"
alter @vaq2[dc] = $code_value
let code_level = $lvl*tq1[$ka]
set code_value = "$&code_level"
alter @vaq1[dc] = $code_value
let code_level = $lvl*tq0[$ka]
set code_value = "$&code_level"
alter @vaq0[dc] = $code_value
let code_level = $lvl*ti4[$kb]
set code_value = "$&code_level"
alter @vbi4[dc] = $code_value
let code_level = $lvl*ti3[$kb]
set code_value = "$&code_level"
alter @vbi3[dc] = $code_value
let code_level = $lvl*ti2[$kb]
set code_value = "$&code_level"
alter @vbi2[dc] = $code_value
let code_level = $lvl*ti1[$kb]
set code_value = "$&code_level"
alter @vbi1[dc] = $code_value
let code_level = $lvl*ti0[$kb]
set code_value = "$&code_level"
alter @vbi0[dc] = $code_value
let code_level = $lvl*tq4[$kb]
set code_value = "$&code_level"
alter @vbq4[dc] = $code_value
let code_level = $lvl*tq3[$kb]
set code_value = "$&code_level"
alter @vbq3[dc] = $code_value
let code_level = $lvl*tq2[$kb]
set code_value = "$&code_level"
alter @vbq2[dc] = $code_value
let code_level = $lvl*tq1[$kb]
set code_value = "$&code_level"
alter @vbq1[dc] = $code_value
let code_level = $lvl*tq0[$kb]
set code_value = "$&code_level"
alter @vbq0[dc] = $code_value
