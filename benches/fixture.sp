* ---------------------------------------------------------------------------
* fixture.sp    channel testbench: drive, loads and the channel
* ---------------------------------------------------------------------------
* Included by every channel bench but the loop bench.

.include $ROOT/benches/drive.sp

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
Xdut rfp rfn outap outan outbp outbn
+ ai4 ai3 ai2 ai1 ai0 aq4 aq3 aq2 aq1 aq0
+ bi4 bi3 bi2 bi1 bi0 bq4 bq3 bq2 bq1 bq0
+ iref vcc vlv 0 halquad
