* ---------------------------------------------------------------------------
* loop_channel.inc    channel with every bias loop open at its ports
* ---------------------------------------------------------------------------
* The channel's halves and hq_bias are instanced apart so that each loop
* can be opened at its pair of ports: the base-current helper (IREF and
* IREF_S), the VREF_D regulator (EA_OUT and PASS_G) and the VB_IN replica
* loop (REP_C and FOL_G). tools/loopgain.py gives each injection source its
* ac value in a deck of its own.

.include $ROOT/benches/drive.sp

* ---------------------------------------------------------------------------
* Channel and bias with their loops opened
* ---------------------------------------------------------------------------
Xfront rfp rfn ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      vb_in vb_buf vb_cas it_buf vcc 0 hq_front
Xback  ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      outap outan outbp outbn
+      ai4 ai3 ai2 ai1 ai0 aq4 aq3 aq2 aq1 aq0 bi4 bi3 bi2 bi1 bi0 bq4 bq3 bq2 bq1 bq0
+      it_a it_b idac_ai idac_aq idac_bi idac_bq vb_cb vref_d vcasn vcc vlv 0 hq_back
Xbias  iref iref_s ea_out pass_g rep_c fol_g it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+      vb_in vb_buf vb_cas vb_cb vref_d vcasn vcc vlv 0 hq_bias

* injections: the voltage source runs from the loop's return to its forward
* node, the current source feeds the forward node
Vhelp iref   iref_s dc 0 ac 0
Ihelp 0      iref_s dc 0 ac 0
Vreg  ea_out pass_g dc 0 ac 0
Ireg  0      pass_g dc 0 ac 0
Vrep  rep_c  fol_g  dc 0 ac 0
Irep  0      fol_g  dc 0 ac 0

