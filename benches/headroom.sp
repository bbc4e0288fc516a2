* headroom: device voltages under -15 dBm at 28 GHz, beam A state 4, beam B state 20
* ---------------------------------------------------------------------------
* headroom.sp    terminal voltages of every device under RF drive
* ---------------------------------------------------------------------------
* The expanded netlist goes to headroom.lst and the node voltages from
* 0.65 ns on to headroom.raw. benches/headroom_post.py finds the devices in
* the listing and judges the last 0.3 ns of the 1 ns run, so a device added
* to any cell is probed without edits here.

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.inc

* -15 dBm available from the 100 ohm source
.param pin_dbm=-15
.param rf_amp={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
set band = 28
.include $ROOT/benches/band_table.inc

op
let lv_level = v(vlv)
set lvl = "$&lv_level"
set ka = 4
set kb = 20
.include $ROOT/benches/codes_set.inc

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
