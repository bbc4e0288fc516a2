* core: quadrature of the input-pair collector currents, 28 and 39 GHz
* ---------------------------------------------------------------------------
* core.sp    drawn core's quadrature in the channel
* ---------------------------------------------------------------------------
* The channel is wired here as spice/halquad.sp wires it, so that hq_buf,
* the shunt inductors and both hq_vm load the core as in the channel. The
* only difference is a zero-volt source in each input-pair collector, which
* halquad.sp has no place for. Keep the two in step when halquad.sp changes.
* Both beams sit at state 0 of the 28 GHz table, as in the quad bench.

.include $ROOT/spice/hq_buf.sp
.include $ROOT/spice/hq_vm.sp
.include $ROOT/spice/hq_dac.sp
.include $ROOT/spice/hq_bias.sp
.include $ROOT/spice/hq_ind.sp
.param vdd=3.3 vdd_lv=1.2

* ---------------------------------------------------------------------------
* Channel with collector probes
* ---------------------------------------------------------------------------
.subckt core_channel RFIN_P RFIN_N OUTA_P OUTA_N OUTB_P OUTB_N
+ AI4 AI3 AI2 AI1 AI0 AQ4 AQ3 AQ2 AQ1 AQ0
+ BI4 BI3 BI2 BI1 BI0 BQ4 BQ3 BQ2 BQ1 BQ0
+ IREF VCC VDD_LV GND

* signal path
Xbuf  RFIN_P RFIN_N ppf_p ppf_n vb_buf vb_cas it_buf VCC GND hq_buf
Xcore ppf_p ppf_n ip in qp qn
+     core_ai_cp core_ai_cn ai_e core_aq_cp core_aq_cn aq_e
+     core_bi_cp core_bi_cn bi_e core_bq_cp core_bq_cn bq_e GND hq_core
Xvma  ai_cp ai_cn ai_e ai_vp ai_vn aq_cp aq_cn aq_e aq_vp aq_vn OUTA_P OUTA_N it_a VCC GND hq_vm
Xvmb  bi_cp bi_cn bi_e bi_vp bi_vn bq_cp bq_cn bq_e bq_vp bq_vn OUTB_P OUTB_N it_b VCC GND hq_vm

* collector probes, current into the core
Vai_cp ai_cp core_ai_cp 0
Vai_cn ai_cn core_ai_cn 0
Vaq_cp aq_cp core_aq_cp 0
Vaq_cn aq_cn core_aq_cn 0
Vbi_cp bi_cp core_bi_cp 0
Vbi_cn bi_cn core_bi_cn 0
Vbq_cp bq_cp core_bq_cp 0
Vbq_cn bq_cn core_bq_cn 0

* inductors
Xli   ip in vb_in hq_ind l=550p
Xlq   qp qn vb_in hq_ind l=550p
Xloa  OUTA_P OUTA_N VCC hq_ind l=1.3n
Xlob  OUTB_P OUTB_N VCC hq_ind l=1.3n

* control and bias
Xdai  AI4 AI3 AI2 AI1 AI0 ai_vp ai_vn vref_d idac_ai vcasn VDD_LV VCC GND hq_dac
Xdaq  AQ4 AQ3 AQ2 AQ1 AQ0 aq_vp aq_vn vref_d idac_aq vcasn VDD_LV VCC GND hq_dac
Xdbi  BI4 BI3 BI2 BI1 BI0 bi_vp bi_vn vref_d idac_bi vcasn VDD_LV VCC GND hq_dac
Xdbq  BQ4 BQ3 BQ2 BQ1 BQ0 bq_vp bq_vn vref_d idac_bq vcasn VDD_LV VCC GND hq_dac
Xbias IREF IREF it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+     vb_in vb_buf vb_cas vref_d vcasn VCC VDD_LV GND hq_bias

* estimated wire loads on the nets outside the core
Cw_ppf_p  ppf_p  GND 14f
Cw_ppf_n  ppf_n  GND 14f
Cw_ai_cp  ai_cp  GND 5f
Cw_ai_cn  ai_cn  GND 5f
Cw_aq_cp  aq_cp  GND 5f
Cw_aq_cn  aq_cn  GND 5f
Cw_bi_cp  bi_cp  GND 5f
Cw_bi_cn  bi_cn  GND 5f
Cw_bq_cp  bq_cp  GND 5f
Cw_bq_cn  bq_cn  GND 5f
Cw_ai_e   ai_e   GND 5f
Cw_aq_e   aq_e   GND 5f
Cw_bi_e   bi_e   GND 5f
Cw_bq_e   bq_e   GND 5f
Cw_ai_vp  ai_vp  GND 10f
Cw_ai_vn  ai_vn  GND 10f
Cw_aq_vp  aq_vp  GND 10f
Cw_aq_vn  aq_vn  GND 10f
Cw_bi_vp  bi_vp  GND 10f
Cw_bi_vn  bi_vn  GND 10f
Cw_bq_vp  bq_vp  GND 10f
Cw_bq_vn  bq_vn  GND 10f
Cw_outa_p OUTA_P GND 8f
Cw_outa_n OUTA_N GND 8f
Cw_outb_p OUTB_P GND 8f
Cw_outb_n OUTB_N GND 8f
.ends core_channel

* ---------------------------------------------------------------------------
* Supplies, source, loads and code pins
* ---------------------------------------------------------------------------
* As in benches/fixture.sp, without the power-up ramp and the kick.
Vvcc  vcc 0 {vdd}
Vlv   vlv 0 {vdd_lv}
Iref  0 iref 100u
Rref  iref 0 1meg
Vemf  emf 0 dc 0 ac 1
Esp   sp 0 emf 0 0.5
Esn   sn 0 emf 0 -0.5
Rsp   sp rfp 50 noisy=0
Rsn   sn rfn 50 noisy=0
Rla   outap outan 100 noisy=0
Rlb   outbp outbn 100 noisy=0

Vai4 dai4 0 0
Vai3 dai3 0 0
Vai2 dai2 0 0
Vai1 dai1 0 0
Vai0 dai0 0 0
Vaq4 daq4 0 0
Vaq3 daq3 0 0
Vaq2 daq2 0 0
Vaq1 daq1 0 0
Vaq0 daq0 0 0
Vbi4 dbi4 0 0
Vbi3 dbi3 0 0
Vbi2 dbi2 0 0
Vbi1 dbi1 0 0
Vbi0 dbi0 0 0
Vbq4 dbq4 0 0
Vbq3 dbq3 0 0
Vbq2 dbq2 0 0
Vbq1 dbq1 0 0
Vbq0 dbq0 0 0
Rai4 dai4 ai4 1k
Rai3 dai3 ai3 1k
Rai2 dai2 ai2 1k
Rai1 dai1 ai1 1k
Rai0 dai0 ai0 1k
Raq4 daq4 aq4 1k
Raq3 daq3 aq3 1k
Raq2 daq2 aq2 1k
Raq1 daq1 aq1 1k
Raq0 daq0 aq0 1k
Rbi4 dbi4 bi4 1k
Rbi3 dbi3 bi3 1k
Rbi2 dbi2 bi2 1k
Rbi1 dbi1 bi1 1k
Rbi0 dbi0 bi0 1k
Rbq4 dbq4 bq4 1k
Rbq3 dbq3 bq3 1k
Rbq2 dbq2 bq2 1k
Rbq1 dbq1 bq1 1k
Rbq0 dbq0 bq0 1k

Xdut rfp rfn outap outan outbp outbn
+ ai4 ai3 ai2 ai1 ai0 aq4 aq3 aq2 aq1 aq0
+ bi4 bi3 bi2 bi1 bi0 bq4 bq3 bq2 bq1 bq0
+ iref vcc vlv 0 core_channel

* The instance and its nets carry the channel's names, so the channel's
* starting guesses apply unchanged.
.include $ROOT/benches/nodeset.inc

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

ac lin 12 28e9 39e9
let ia_i = i(v.xdut.vai_cp) - i(v.xdut.vai_cn)
let ia_q = i(v.xdut.vaq_cp) - i(v.xdut.vaq_cn)
let ib_i = i(v.xdut.vbi_cp) - i(v.xdut.vbi_cn)
let ib_q = i(v.xdut.vbq_cp) - i(v.xdut.vbq_cn)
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
