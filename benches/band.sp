* band: gain, noise figure and core quadrature from 24 to 40 GHz
* ---------------------------------------------------------------------------
* band.sp    channel over the whole band, for the datasheet plots
* ---------------------------------------------------------------------------
* The collector probes of core.sp let one deck give the gain and noise at
* state 0 of the 28 GHz table and the core's quadrature with every code at
* 0. Each analysis writes its own CSV file in the run folder.

.include $ROOT/benches/probed_channel.inc

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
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

* gains at the pins, both beams at state 0
ac lin 17 24e9 40e9
let gain_a = (v(outap)-v(outan))/(v(rfp)-v(rfn))
let gain_b = (v(outbp)-v(outbn))/(v(rfp)-v(rfn))
echo "freq_ghz,gain_a_re,gain_a_im,gain_b_re,gain_b_im" > band_gain.csv
let index = 0
while index < length(frequency)
  let freq_ghz = real(frequency[index])/1e9
  let a_re = real(gain_a[index])
  let a_im = imag(gain_a[index])
  let b_re = real(gain_b[index])
  let b_im = imag(gain_b[index])
  echo "$&freq_ghz,$&a_re,$&a_im,$&b_re,$&b_im" >> band_gain.csv
  let index = index + 1
end
destroy all

* noise figure of beam A, 100 ohm source at 290 K
noise v(outap,outan) vemf lin 17 24e9 40e9

* After a .noise sweep the current plot is noise2, which holds only the
* integrated noise, so the spectrum is read from noise1.
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_max_db = vecmax(nf)
print nf_max_db
echo "freq_ghz,nf_db" > band_noise.csv
let index = 0
while index < length(frequency)
  let freq_ghz = real(frequency[index])/1e9
  let nf_db = nf[index]
  echo "$&freq_ghz,$&nf_db" >> band_noise.csv
  let index = index + 1
end
destroy all

* core quadrature with every code at 0, as in core.sp
.include $ROOT/benches/codes_zero.inc
ac lin 17 24e9 40e9
let ia_i = i(vai_cp) - i(vai_cn)
let ia_q = i(vaq_cp) - i(vaq_cn)
let ib_i = i(vbi_cp) - i(vbi_cn)
let ib_q = i(vbq_cp) - i(vbq_cn)
let skew_a = 180/pi*(cph(ia_q) - cph(ia_i)) - 90
let skew_a = skew_a - 360*floor((skew_a + 180)/360)
let skew_b = 180/pi*(cph(ib_q) - cph(ib_i)) - 90
let skew_b = skew_b - 360*floor((skew_b + 180)/360)
let quad_a_max = vecmax(abs(real(skew_a)))
let quad_b_max = vecmax(abs(real(skew_b)))
let quad_max_deg = (quad_a_max + quad_b_max + abs(quad_a_max - quad_b_max))/2
print quad_max_deg
echo "freq_ghz,quad_a_deg,quad_b_deg" > band_quad.csv
let index = 0
while index < length(frequency)
  let freq_ghz = real(frequency[index])/1e9
  let quad_a = real(skew_a[index])
  let quad_b = real(skew_b[index])
  echo "$&freq_ghz,$&quad_a,$&quad_b" >> band_quad.csv
  let index = index + 1
end
.endc
.end
