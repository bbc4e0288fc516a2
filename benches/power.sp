* power: power-up transient, supply power and settling, no RF input
* ---------------------------------------------------------------------------
* power.sp    start-up, idle power and ringing of every bias node
* ---------------------------------------------------------------------------
* VCC and VDD_LV ramp in 1 ns from zero, starting at 0.1 ns. A 10 mV, 100 ps pulse on RFIN_P
* at 50 ns kicks the channel; the last 5 ns must be quiet on every output
* pin, tail node and bias node. Power is taken from the transient, never
* from an op. IREF ramps with the supplies, so the run starts from a
* genuinely dead circuit. The expanded listing, every node voltage and every
* device current go to power.lst and power.raw, from which
* benches/power_post.py takes the largest Vce of each npn13G2 family while it
* conducts, with the collector current at that point.

.include $ROOT/benches/fixture.sp

* ramped supplies and the kick
.param ramp=1 kick=10m

* The largest step is 50 ps, a two-hundredth of the fastest bias loop's
* period (unity gain near 100 MHz); the kick and the ramp set their own
* breakpoints, and the truncation-error control takes smaller steps where
* the channel rings.
* savecurrents keeps each npn13G2's collector current, @q...[ic], in the
* raw file; it costs nothing measurable in run time.
.options method=gear savecurrents
.tran 10p 100n 0 50p

.control
set noaskquit
listing e > power.lst
run
set filetype = binary
write power.raw

* power, 90 to 100 ns
let p_vcc_w = -v(vcc)*i(vvcc)
meas tran p_vcc avg p_vcc_w from=90n to=100n
let p_lv_w = -v(vlv)*i(vlv)
meas tran p_lv avg p_lv_w from=90n to=100n
let p_ref_w = v(iref)*(100u - v(iref)/1meg)
meas tran p_ref avg p_ref_w from=90n to=100n

* ringing, 95 to 100 ns
meas tran pp_outap pp v(outap) from=95n to=100n
meas tran pp_outan pp v(outan) from=95n to=100n
meas tran pp_outbp pp v(outbp) from=95n to=100n
meas tran pp_outbn pp v(outbn) from=95n to=100n
meas tran pp_ai_e pp v(xdut.ai_e) from=95n to=100n
meas tran pp_aq_e pp v(xdut.aq_e) from=95n to=100n
meas tran pp_bi_e pp v(xdut.bi_e) from=95n to=100n
meas tran pp_bq_e pp v(xdut.bq_e) from=95n to=100n
meas tran pp_buf_e pp v(xdut.xfront.xbuf.tail) from=95n to=100n
meas tran pp_vb_in pp v(xdut.vb_in) from=95n to=100n
meas tran pp_vb_buf pp v(xdut.vb_buf) from=95n to=100n
meas tran pp_vb_cas pp v(xdut.vb_cas) from=95n to=100n
meas tran pp_vb_cb pp v(xdut.vb_cb) from=95n to=100n
meas tran pp_vref_d pp v(xdut.vref_d) from=95n to=100n
meas tran pp_vcasn pp v(xdut.vcasn) from=95n to=100n
meas tran pp_it_buf pp v(xdut.it_buf) from=95n to=100n
meas tran pp_it_a pp v(xdut.it_a) from=95n to=100n
meas tran pp_it_b pp v(xdut.it_b) from=95n to=100n
meas tran pp_idac_ai pp v(xdut.idac_ai) from=95n to=100n
meas tran pp_idac_aq pp v(xdut.idac_aq) from=95n to=100n
meas tran pp_idac_bi pp v(xdut.idac_bi) from=95n to=100n
meas tran pp_idac_bq pp v(xdut.idac_bq) from=95n to=100n
meas tran pp_ai_vp pp v(xdut.xback.ai_vp) from=95n to=100n
meas tran pp_ai_vn pp v(xdut.xback.ai_vn) from=95n to=100n
meas tran pp_aq_vp pp v(xdut.xback.aq_vp) from=95n to=100n
meas tran pp_aq_vn pp v(xdut.xback.aq_vn) from=95n to=100n
meas tran pp_bi_vp pp v(xdut.xback.bi_vp) from=95n to=100n
meas tran pp_bi_vn pp v(xdut.xback.bi_vn) from=95n to=100n
meas tran pp_bq_vp pp v(xdut.xback.bq_vp) from=95n to=100n
meas tran pp_bq_vn pp v(xdut.xback.bq_vn) from=95n to=100n



* start-up holds, which must have let go
meas tran hold_end avg v(xdut.xbias.hold) from=95n to=100n
meas tran holdb_end avg v(xdut.xbias.holdb) from=95n to=100n
meas tran hold2_end avg v(xdut.xbias.hold2) from=95n to=100n

* totals
let total_mw = 1e3*(p_vcc + p_lv + p_ref)
print total_mw
let worst = 0
foreach node pp_outap pp_outan pp_outbp pp_outbn pp_ai_e pp_aq_e pp_bi_e pp_bq_e pp_buf_e pp_vb_in pp_vb_buf pp_vb_cas pp_vb_cb pp_vref_d pp_vcasn pp_it_buf pp_it_a pp_it_b pp_idac_ai pp_idac_aq pp_idac_bi pp_idac_bq pp_ai_vp pp_ai_vn pp_aq_vp pp_aq_vn pp_bi_vp pp_bi_vn pp_bq_vp pp_bq_vn
  let value = $node
  if value gt worst
    let worst = value
  end
end
let ringing_pp_mv = 1e3*worst
print ringing_pp_mv
let hold_release_v = hold_end
foreach node holdb_end hold2_end
  let value = $node
  if value gt hold_release_v
    let hold_release_v = value
  end
end
print hold_release_v
.endc
.end
