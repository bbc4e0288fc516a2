* ---------------------------------------------------------------------------
* tap_skew.inc    signed quadrature error at the filter taps
* ---------------------------------------------------------------------------
* Control-language lines, after an ac run. Leaves skew, the phase of Q less
* the phase of I less 90 deg at the input-pair bases, wrapped to +-180 deg,
* and vi and vq in the current plot. The sweep and the quad bench both read
* it here, so the sweep's gap rows compare like with like.

let vi = v(xdut.xfront.ip) - v(xdut.xfront.in)
let vq = v(xdut.xfront.qp) - v(xdut.xfront.qn)
let skew = 180/pi*(cph(vq) - cph(vi)) - 90
let skew = real(skew - 360*floor((skew + 180)/360))
