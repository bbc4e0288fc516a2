* ---------------------------------------------------------------------------
* probed_channel.inc    channel with input-pair collector probes
* ---------------------------------------------------------------------------
* The halves and hq_bias are joined as spice/halquad.sp joins them, with a
* zero-volt probe in each input-pair collector between the core and the
* quads, so the buffer, the core and the modulators with their DACs each
* load the next as in the channel.

.include $ROOT/benches/drive.sp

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
