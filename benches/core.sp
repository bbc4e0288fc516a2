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

.include $ROOT/benches/drive.sp

* hq_core.toml supplies only the core, so the deck brings the other blocks
.include $ROOT/spice/hq_buf.sp
.include $ROOT/spice/hq_vm.sp
.include $ROOT/spice/hq_dac.sp
.include $ROOT/spice/hq_bias.sp

* ---------------------------------------------------------------------------
* Channel with collector probes
* ---------------------------------------------------------------------------
Xfront rfp rfn core_ai_cp core_ai_cn ai_e core_aq_cp core_aq_cn aq_e
+      core_bi_cp core_bi_cn bi_e core_bq_cp core_bq_cn bq_e
+      vb_in vb_buf vb_cas it_buf vcc 0 hq_front
Xback  ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      outap outan outbp outbn
+      ai4 ai3 ai2 ai1 ai0 aq4 aq3 aq2 aq1 aq0 bi4 bi3 bi2 bi1 bi0 bq4 bq3 bq2 bq1 bq0
+      it_a it_b idac_ai idac_aq idac_bi idac_bq vb_cb vref_d vcasn vcc vlv 0 hq_back
Xbias  iref iref pass_g pass_g fol_g fol_g it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+      vb_in vb_buf vb_cas vb_cb vref_d vcasn vcc vlv 0 hq_bias

* collector probes, current into the core
Vai_cp ai_cp core_ai_cp 0
Vai_cn ai_cn core_ai_cn 0
Vaq_cp aq_cp core_aq_cp 0
Vaq_cn aq_cn core_aq_cn 0
Vbi_cp bi_cp core_bi_cp 0
Vbi_cn bi_cn core_bi_cn 0
Vbq_cp bq_cp core_bq_cp 0
Vbq_cn bq_cn core_bq_cn 0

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
