* core: quadrature of the input-pair collector currents, 28 and 39 GHz
* ---------------------------------------------------------------------------
* core.sp    drawn core's quadrature in the channel
* ---------------------------------------------------------------------------
* The channel's halves and bias block are joined as spice/halquad.sp joins
* them, with a zero-volt probe in each input-pair collector between the
* core and the quads, so hq_buf, the shunt inductors and both hq_vm load the
* core as in the channel. Every code pin is low, so all eight quads sit at
* code 0 and load their pairs alike: at a table state the I and Q quads
* steer differently, and their degenerated emitters then load the I and Q
* collectors differently, which is the modulator's share of the phase and
* not the core's.

* hq_core.toml supplies only the core, so the deck brings the other blocks
.include $ROOT/spice/hq_buf.sp
.include $ROOT/spice/hq_vm.sp
.include $ROOT/spice/hq_dac.sp
.include $ROOT/spice/hq_bias.sp
.include $ROOT/benches/probed_channel.inc

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set noaskquit
ac lin 12 28e9 39e9
let ia_i = i(vai_cp) - i(vai_cn)
let ia_q = i(vaq_cp) - i(vaq_cn)
let ib_i = i(vbi_cp) - i(vbi_cn)
let ib_q = i(vbq_cp) - i(vbq_cn)
let skew_a = 180/pi*(cph(ia_q) - cph(ia_i)) - 90
let skew_a = skew_a - 360*floor((skew_a + 180)/360)
let skew_b = 180/pi*(cph(ib_q) - cph(ib_i)) - 90
let skew_b = skew_b - 360*floor((skew_b + 180)/360)

* the larger of two is half their sum and their distance
let error_28_deg = (abs(skew_a[0]) + abs(skew_b[0]) + abs(abs(skew_a[0]) - abs(skew_b[0])))/2
let error_39_deg = (abs(skew_a[11]) + abs(skew_b[11]) + abs(abs(skew_a[11]) - abs(skew_b[11])))/2
let error_deg = (error_28_deg + error_39_deg + abs(error_28_deg - error_39_deg))/2
let amplitude_28_db = db(ia_q[0]/ia_i[0])
let amplitude_39_db = db(ia_q[11]/ia_i[11])
print error_28_deg error_39_deg error_deg amplitude_28_db amplitude_39_db
.endc
.end
