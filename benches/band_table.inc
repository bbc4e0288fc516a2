* ---------------------------------------------------------------------------
* band_table.inc    select the state table of band $band
* ---------------------------------------------------------------------------
* Copies t28_* or t39_* into the const-plot vectors ti4..tq0 that
* codes_set.inc reads.

setplot const
if $band eq 28
  let ti4 = t28_i4
  let ti3 = t28_i3
  let ti2 = t28_i2
  let ti1 = t28_i1
  let ti0 = t28_i0
  let tq4 = t28_q4
  let tq3 = t28_q3
  let tq2 = t28_q2
  let tq1 = t28_q1
  let tq0 = t28_q0
else
  let ti4 = t39_i4
  let ti3 = t39_i3
  let ti2 = t39_i2
  let ti1 = t39_i1
  let ti0 = t39_i0
  let tq4 = t39_q4
  let tq3 = t39_q3
  let tq2 = t39_q2
  let tq1 = t39_q1
  let tq0 = t39_q0
end
