* ---------------------------------------------------------------------------
* halquad.sp    top cell: dual-beam phase shifter channel
* ---------------------------------------------------------------------------
* Leaf cells come from their own files. The four inductors are lumped
* models (hq_ind) outside the drawn core. Wire loads are estimates for the
* schematic and go away net by net as blocks are drawn and extracted.

.subckt halquad RFIN_P RFIN_N OUTA_P OUTA_N OUTB_P OUTB_N
+ AI4 AI3 AI2 AI1 AI0 AQ4 AQ3 AQ2 AQ1 AQ0
+ BI4 BI3 BI2 BI1 BI0 BQ4 BQ3 BQ2 BQ1 BQ0
+ IREF VCC VDD_LV GND

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
Xbuf  RFIN_P RFIN_N ppf_p ppf_n vb_buf vb_cas it_buf VCC GND hq_buf
Xcore ppf_p ppf_n ip in qp qn
+     ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e GND hq_core
Xvma  ai_cp ai_cn ai_e ai_vp ai_vn aq_cp aq_cn aq_e aq_vp aq_vn OUTA_P OUTA_N it_a VCC GND hq_vm
Xvmb  bi_cp bi_cn bi_e bi_vp bi_vn bq_cp bq_cn bq_e bq_vp bq_vn OUTB_P OUTB_N it_b VCC GND hq_vm

* ---------------------------------------------------------------------------
* Inductors
* ---------------------------------------------------------------------------
* The shunts resonate the eight bases and the filter near the band centre;
* their centre taps carry the input pairs' base bias.
Xli   ip in vb_in hq_ind l=550p                 $ I shunt
Xlq   qp qn vb_in hq_ind l=550p                 $ Q shunt
Xloa  OUTA_P OUTA_N VCC hq_ind l=1.3n           $ beam A output, 100 ohm load dominates
Xlob  OUTB_P OUTB_N VCC hq_ind l=1.3n           $ beam B output

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
Xdai  AI4 AI3 AI2 AI1 AI0 ai_vp ai_vn vref_d idac_ai vcasn VDD_LV VCC GND hq_dac
Xdaq  AQ4 AQ3 AQ2 AQ1 AQ0 aq_vp aq_vn vref_d idac_aq vcasn VDD_LV VCC GND hq_dac
Xdbi  BI4 BI3 BI2 BI1 BI0 bi_vp bi_vn vref_d idac_bi vcasn VDD_LV VCC GND hq_dac
Xdbq  BQ4 BQ3 BQ2 BQ1 BQ0 bq_vp bq_vn vref_d idac_bq vcasn VDD_LV VCC GND hq_dac

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* IREF and IREF_S are one net; the split exists so that the bias bench can
* open the base-current compensation loop at the helper's base.
Xbias IREF IREF it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+     vb_in vb_buf vb_cas vref_d vcasn VCC VDD_LV GND hq_bias

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Routing at about 0.1 fF/um on upper metal, plus cap_cmim bottom plates
* at about 0.03 fF/um2 where a MIM sits on the net.
* The filter outputs carry none: the drawn core's extraction holds their
* wiring from the filter to the input-pair bases.

* buffer to filter: 40 um each, and the 0.5 pF coupling caps' bottom plates
Cw_ppf_p ppf_p GND 14f
Cw_ppf_n ppf_n GND 14f

* input-pair collectors to the quad emitters: 50 um each
Cw_ai_cp ai_cp GND 5f
Cw_ai_cn ai_cn GND 5f
Cw_aq_cp aq_cp GND 5f
Cw_aq_cn aq_cn GND 5f
Cw_bi_cp bi_cp GND 5f
Cw_bi_cn bi_cn GND 5f
Cw_bq_cp bq_cp GND 5f
Cw_bq_cn bq_cn GND 5f

* tail nodes: 50 um each
Cw_ai_e ai_e GND 5f
Cw_aq_e aq_e GND 5f
Cw_bi_e bi_e GND 5f
Cw_bq_e bq_e GND 5f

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

.ends halquad
