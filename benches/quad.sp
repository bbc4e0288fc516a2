* quad: quadrature at the modulator input-pair bases, 28 and 39 GHz
* ---------------------------------------------------------------------------
* quad.sp    filter quadrature error under mismatch
* ---------------------------------------------------------------------------
* Both beams sit at state 0 of the 28 GHz table; the pairs' load on the
* filter does not move with code. The A and B pairs of one phase share a
* filter tap, so one reading of the taps covers all four pairs.

.include $ROOT/benches/fixture.sp

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
set band = 28
.include $ROOT/benches/band_table.inc
let lv_level = @vlv[dc]
set lvl = "$&lv_level"
set ka = 0
set kb = 0
.include $ROOT/benches/codes_set.inc

ac lin 12 28e9 39e9
let vi = v(xdut.xfront.ip) - v(xdut.xfront.in)
let vq = v(xdut.xfront.qp) - v(xdut.xfront.qn)
let skew = 180/pi*(cph(vq) - cph(vi)) - 90
let skew = skew - 360*floor((skew + 180)/360)
let error_28_deg = abs(skew[0])
let error_39_deg = abs(skew[11])
let amplitude_28_db = db(vq[0]/vi[0])
let amplitude_39_db = db(vq[11]/vi[11])
print error_28_deg error_39_deg amplitude_28_db amplitude_39_db
.endc
.end
