* dips: VCC brownout and dropout after power-up, no RF input
* ---------------------------------------------------------------------------
* dips.sp    start-up holds and npn13G2 Vce through VCC dips
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* ramped supplies, no kick
.param ramp=1

* VCC level of the corner, for the dip waveform
.csparam vcc_top={vdd}

* The largest step is 50 ps, as in the power bench. With 100 ps the run
* stopped with a time step too small at the dropout's return at fast_cold,
* and one family's largest Vce moved by 47 mV.
.options method=gear savecurrents
.tran 10p 500n 0 50p

.control
set noaskquit

* start-up holds of the bias block
set holds = ( xdut.xbias.hold xdut.xbias.holdb xdut.xbias.hold2 )

* VCC brownout and dropout
* The alter replaces the whole pwl of Vvcc, so its first three points repeat
* the ramp of drive.sp and must follow it. VDD_LV and IREF keep their own
* ramp and stay up. Each recovery runs 99 ns, so that the holds have let go
* well before its last 5 ns. The post windows in signoff/halquad.toml follow
* these times.
set top = "$&vcc_top"
alter @vvcc[pwl] = [ 0     0
+                    0.1n  0
+                    1.1n  $top
+                    100n  $top
+                    101n  2.0
+                    200n  2.0
+                    201n  $top
+                    300n  $top
+                    301n  0
+                    400n  0
+                    401n  $top ]

* The listing and the raw file take the power bench's names, which
* benches/power_post.py reads. The listing still shows drive.sp's pwl.
listing e > power.lst
run
set filetype = binary
write power.raw

* holds after the brownout, 295 to 300 ns
set levels = ( )
foreach node $holds
  meas tran hold_level avg v($node) from=295n to=300n
  set levels = ( $levels $&hold_level )
end
compose brownout_levels values $levels
let brownout_release_v = vecmax(brownout_levels)
print brownout_release_v

* holds after the dropout, 495 to 500 ns
set levels = ( )
foreach node $holds
  meas tran hold_level avg v($node) from=495n to=500n
  set levels = ( $levels $&hold_level )
end
compose dropout_levels values $levels
let dropout_release_v = vecmax(dropout_levels)
print dropout_release_v
.endc
.end
