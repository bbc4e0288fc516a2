* headroom: device voltages under -15 dBm at 28 GHz, every cell at its largest code magnitude
* ---------------------------------------------------------------------------
* headroom.sp    terminal voltages of every device under RF drive
* ---------------------------------------------------------------------------
* The expanded netlist goes to headroom.lst and the node voltages from
* 0.65 ns on to headroom.raw. benches/headroom_post.py finds the devices in
* the listing and judges the last 0.3 ns of the 1 ns run, so a device added
* to any cell is probed without edits here.

.include $ROOT/benches/fixture.sp

* -15 dBm available from the 100 ohm source
.param pin_dbm=-15
.param rf_amp={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
.include $ROOT/codes/table_39.inc

op
let lv_level = v(vlv)
set lvl = "$&lv_level"

* Every cell sits at the largest code magnitude of either table, where its
* quad emitters sit highest. The I and Q cells may take different states.
setplot const
let mag_i = -1
let mag_q = -1
foreach band 28 39
  .include $ROOT/benches/band_table.inc
  let state = 0
  while state lt 32
    let mag = 8*ti3[state] + 4*ti2[state] + 2*ti1[state] + ti0[state]
    if mag gt mag_i
      let mag_i = mag
      let ci0 = ti0[state]
      let ci1 = ti1[state]
      let ci2 = ti2[state]
      let ci3 = ti3[state]
      let ci4 = ti4[state]
    end
    let mag = 8*tq3[state] + 4*tq2[state] + 2*tq1[state] + tq0[state]
    if mag gt mag_q
      let mag_q = mag
      let cq0 = tq0[state]
      let cq1 = tq1[state]
      let cq2 = tq2[state]
      let cq3 = tq3[state]
      let cq4 = tq4[state]
    end
    let state = state + 1
  end
end
echo "code_magnitude_i = $&mag_i"
echo "code_magnitude_q = $&mag_q"

foreach bit 0 1 2 3 4
  let level = $lvl*ci$bit
  set value = "$&level"
  alter @vai$bit[dc] = $value
  alter @vbi$bit[dc] = $value
  let level = $lvl*cq$bit
  set value = "$&level"
  alter @vaq$bit[dc] = $value
  alter @vbq$bit[dc] = $value
end

listing e > headroom.lst

* The sine starts at zero on the operating point of the new codes. A 0.5 ps
* step cap gives 71 points a period, so a sampled peak is within 0.1 percent
* of the true one. Saving starts 50 ps early because the first saved point
* falls a little after tstart.
set filetype = binary
tran 0.5p 1n 0.65n 0.5p
write headroom.raw
.endc
.end
