* bias_branches: current of every hq_bias branch in the channel, at rest
* ---------------------------------------------------------------------------
* bias_branches.sp    hq_bias branch currents with the channel's loads
* ---------------------------------------------------------------------------

.include $ROOT/spice/hq_buf.sp
.include $ROOT/spice/hq_core.sp
.include $ROOT/spice/hq_vm.sp
.include $ROOT/spice/hq_dac.sp
.include $ROOT/spice/hq_bias.sp
.include $ROOT/benches/drive.sp
.options reltol=1e-4 gmin=1e-10 itl2=20

* ---------------------------------------------------------------------------
* Channel, with the bias block on a supply of its own
* ---------------------------------------------------------------------------
Vvccb vccb 0 {vdd}
Xfront rfp rfn ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      vb_in vb_buf vb_cas it_buf vcc 0 hq_front
Xback  ai_cp ai_cn ai_e aq_cp aq_cn aq_e bi_cp bi_cn bi_e bq_cp bq_cn bq_e
+      outap outan outbp outbn
+      ai4 ai3 ai2 ai1 ai0 aq4 aq3 aq2 aq1 aq0 bi4 bi3 bi2 bi1 bi0 bq4 bq3 bq2 bq1 bq0
+      it_a it_b idac_ai idac_aq idac_bi idac_bq vb_cb vref_d vcasn vcc vlv 0 hq_back
Xbias  iref iref pass_g pass_g fol_g fol_g it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+      vb_in vb_buf vb_cas vb_cb vref_d vcasn vccb vlv 0 hq_bias

.control
set noaskquit
op

* supply current of each branch, microamperes
let total_ua     = -1e6*i(vvccb)
let pass_ua      = 1e6*@n.xbias.xppass.nsg13_hv_pmos[ids]
let mirror_ua    = 1e6*(@n.xbias.xpref.nsg13_hv_pmos[ids] + @n.xbias.xpsum.nsg13_hv_pmos[ids] + @n.xbias.xpstk.nsg13_hv_pmos[ids])
let helper_ua    = 1e6*@n.xbias.xchelp.nsg13_hv_nmos[ids]
let nbias_ua     = 1e6*@n.xbias.xpnb.nsg13_hv_pmos[ids]
let vcasn_ua     = 1e6*@n.xbias.xpcasn.nsg13_hv_pmos[ids]
let ptat_ua      = 1e6*(@n.xbias.xpptat.nsg13_hv_pmos[ids] + @n.xbias.xpnt.nsg13_hv_pmos[ids])
let tails_ua     = 1e6*(@n.xbias.xpta.nsg13_hv_pmos[ids] + @n.xbias.xptb.nsg13_hv_pmos[ids])
let dacs_ua      = 1e6*(@n.xbias.xpdai.nsg13_hv_pmos[ids] + @n.xbias.xpdaq.nsg13_hv_pmos[ids] + @n.xbias.xpdbi.nsg13_hv_pmos[ids] + @n.xbias.xpdbq.nsg13_hv_pmos[ids])
let replica_ua   = 1e6*(@n.xbias.xprep.nsg13_hv_pmos[ids] + @n.xbias.xmfol.nsg13_hv_nmos[ids])
let vbin_ua      = 1e6*@n.xbias.xpdrv.nsg13_hv_pmos[ids]
let vbbuf_ua     = 1e6*(@n.xbias.xpbsw.nsg13_hv_pmos[ids] + @n.xbias.xpbb.nsg13_hv_pmos[ids])
let flat_ua      = 1e6*(@n.xbias.xpflat.nsg13_hv_pmos[ids] + @n.xbias.xpflo.nsg13_hv_pmos[ids] + @n.xbias.xpri.nsg13_hv_pmos[ids])
let widlar_ua    = 1e6*@n.xbias.xppbuf.nsg13_hv_pmos[ids]
let buftail_ua   = 1e6*@n.xbias.xptbuf.nsg13_hv_pmos[ids]
let amp_ua       = 1e6*(@n.xbias.xpa.nsg13_hv_pmos[ids] + @n.xbias.xpb.nsg13_hv_pmos[ids])
let startup_ua   = 1e6*(@n.xbias.xphold.nsg13_hv_pmos[ids] + @n.xbias.xpholdb.nsg13_hv_pmos[ids] + @n.xbias.xptim.nsg13_hv_pmos[ids] + @n.xbias.xpct.nsg13_hv_pmos[ids])
let iref_ua      = 1e6*@n.xbias.xncol.nsg13_hv_nmos[ids]
let vbcas_ua     = 1e6*(@n.xbias.xncas.nsg13_hv_nmos[ids] + @n.xbias.xcib.nsg13_hv_nmos[ids])
let vbcb_ua      = 1e6*@n.xbias.xncb.nsg13_hv_nmos[ids]
let listed_ua    = pass_ua + mirror_ua + helper_ua + nbias_ua + vcasn_ua + ptat_ua + tails_ua + dacs_ua + replica_ua + vbin_ua + vbbuf_ua + flat_ua + widlar_ua + buftail_ua + amp_ua + startup_ua + vbcas_ua + vbcb_ua

* what no branch above names, mostly the cascode and combiner base currents
* that flow through the VB_CAS and VB_CB resistors
let unlisted_ua  = total_ua - listed_ua
print total_ua listed_ua unlisted_ua pass_ua
print mirror_ua helper_ua nbias_ua vcasn_ua ptat_ua tails_ua dacs_ua replica_ua
print vbin_ua vbbuf_ua flat_ua widlar_ua buftail_ua amp_ua startup_ua vbcas_ua vbcb_ua iref_ua
.endc
.end
