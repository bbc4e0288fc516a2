* ---------------------------------------------------------------------------
* halquad.sp    top cell: dual-beam phase shifter channel
* ---------------------------------------------------------------------------
* Leaf cells come from their own files. The channel is split where the
* drawn core meets the modulators: hq_front holds the buffer, the core and
* its shunt inductors, hq_back the modulators, DACs and output inductors.
* The core and loop benches join the two halves and the bias block with
* their probes and breaks in between. The four inductors are lumped models
* (hq_ind) outside the drawn core. Wire loads are estimates for the
* schematic and go away net by net as blocks are drawn and extracted.

* ---------------------------------------------------------------------------
* Front: buffer, filter and input pairs
* ---------------------------------------------------------------------------
.subckt hq_front RFIN_P RFIN_N
+ AI_CP AI_CN AI_E AQ_CP AQ_CN AQ_E BI_CP BI_CN BI_E BQ_CP BQ_CN BQ_E
+ VB_IN VB_BUF VB_CAS IT_BUF VCC GND

Xbuf  RFIN_P RFIN_N ppf_p ppf_n VB_BUF VB_CAS IT_BUF VCC GND hq_buf
Xcore ppf_p ppf_n ip in qp qn
+     AI_CP AI_CN AI_E AQ_CP AQ_CN AQ_E BI_CP BI_CN BI_E BQ_CP BQ_CN BQ_E GND hq_core

* The shunts resonate the eight bases and the filter near the band centre;
* their centre taps carry the input pairs' base bias.
Xli   ip in VB_IN hq_ind l=550p                 $ I shunt
Xlq   qp qn VB_IN hq_ind l=550p                 $ Q shunt

* estimated wire loads: buffer to filter, 40 um each, and the 0.5 pF
* coupling caps' bottom plates. The filter outputs carry none, because the
* drawn core's extraction holds their wiring to the input-pair bases.
Cw_ppf_p ppf_p GND 14f
Cw_ppf_n ppf_n GND 14f
.ends hq_front

* ---------------------------------------------------------------------------
* Back: modulators, DACs and output inductors
* ---------------------------------------------------------------------------
.subckt hq_back AI_CP AI_CN AI_E AQ_CP AQ_CN AQ_E BI_CP BI_CN BI_E BQ_CP BQ_CN BQ_E
+ OUTA_P OUTA_N OUTB_P OUTB_N
+ AI4 AI3 AI2 AI1 AI0 AQ4 AQ3 AQ2 AQ1 AQ0
+ BI4 BI3 BI2 BI1 BI0 BQ4 BQ3 BQ2 BQ1 BQ0
+ IT_A IT_B IDAC_AI IDAC_AQ IDAC_BI IDAC_BQ VB_CB VREF_D VCASN VCC VDD_LV GND

Xvma  AI_CP AI_CN AI_E ai_vp ai_vn AQ_CP AQ_CN AQ_E aq_vp aq_vn OUTA_P OUTA_N IT_A VB_CB VCC GND hq_vm
Xvmb  BI_CP BI_CN BI_E bi_vp bi_vn BQ_CP BQ_CN BQ_E bq_vp bq_vn OUTB_P OUTB_N IT_B VB_CB VCC GND hq_vm

Xloa  OUTA_P OUTA_N VCC hq_ind l=1.3n           $ beam A output, 100 ohm load dominates
Xlob  OUTB_P OUTB_N VCC hq_ind l=1.3n           $ beam B output

Xdai  AI4 AI3 AI2 AI1 AI0 ai_vp ai_vn VREF_D IDAC_AI VCASN VDD_LV VCC GND hq_dac
Xdaq  AQ4 AQ3 AQ2 AQ1 AQ0 aq_vp aq_vn VREF_D IDAC_AQ VCASN VDD_LV VCC GND hq_dac
Xdbi  BI4 BI3 BI2 BI1 BI0 bi_vp bi_vn VREF_D IDAC_BI VCASN VDD_LV VCC GND hq_dac
Xdbq  BQ4 BQ3 BQ2 BQ1 BQ0 bq_vp bq_vn VREF_D IDAC_BQ VCASN VDD_LV VCC GND hq_dac

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Routing at about 0.1 fF/um on upper metal.

* input-pair collectors to the quad emitters: 50 um each
Cw_ai_cp AI_CP GND 5f
Cw_ai_cn AI_CN GND 5f
Cw_aq_cp AQ_CP GND 5f
Cw_aq_cn AQ_CN GND 5f
Cw_bi_cp BI_CP GND 5f
Cw_bi_cn BI_CN GND 5f
Cw_bq_cp BQ_CP GND 5f
Cw_bq_cn BQ_CN GND 5f

* tail nodes: 50 um each
Cw_ai_e AI_E GND 5f
Cw_aq_e AQ_E GND 5f
Cw_bi_e BI_E GND 5f
Cw_bq_e BQ_E GND 5f

* control voltages, DAC to quad bases: 100 um each
Cw_ai_vp ai_vp GND 10f
Cw_ai_vn ai_vn GND 10f
Cw_aq_vp aq_vp GND 10f
Cw_aq_vn aq_vn GND 10f
Cw_bi_vp bi_vp GND 10f
Cw_bi_vn bi_vn GND 10f
Cw_bq_vp bq_vp GND 10f
Cw_bq_vn bq_vn GND 10f

* combiner collectors to the output inductors and pins: 80 um each
Cw_outa_p OUTA_P GND 8f
Cw_outa_n OUTA_N GND 8f
Cw_outb_p OUTB_P GND 8f
Cw_outb_n OUTB_N GND 8f
.ends hq_back

* ---------------------------------------------------------------------------
* Top cell
* ---------------------------------------------------------------------------
* The bias block's loop ports are joined in pairs here (IREF, pass_g,
* fol_g).

.subckt halquad RFIN_P RFIN_N OUTA_P OUTA_N OUTB_P OUTB_N
+ AI4 AI3 AI2 AI1 AI0 AQ4 AQ3 AQ2 AQ1 AQ0
+ BI4 BI3 BI2 BI1 BI0 BQ4 BQ3 BQ2 BQ1 BQ0
+ IREF VCC VDD_LV GND
Xfront RFIN_P RFIN_N ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      vb_in vb_buf vb_cas it_buf VCC GND hq_front
Xback  ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      OUTA_P OUTA_N OUTB_P OUTB_N
+      AI4 AI3 AI2 AI1 AI0 AQ4 AQ3 AQ2 AQ1 AQ0 BI4 BI3 BI2 BI1 BI0 BQ4 BQ3 BQ2 BQ1 BQ0
+      it_a it_b idac_ai idac_aq idac_bi idac_bq vb_cb vref_d vcasn VCC VDD_LV GND hq_back
Xbias  IREF IREF pass_g pass_g fol_g fol_g it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+      vb_in vb_buf vb_cas vb_cb vref_d vcasn VCC VDD_LV GND hq_bias
.ends halquad
