* ---------------------------------------------------------------------------
* nodeset.inc    starting guesses for the channel operating point
* ---------------------------------------------------------------------------
* Without guesses, gmin stepping fails on the stacked input pairs and quads
* at some corners and mismatch samples. These guesses place the stack where
* it runs, relative to the supply so that they hold at every corner; they
* only start the solver.
.nodeset v(xdut.ai_vp)={vdd-0.96} v(xdut.ai_vn)={vdd-0.96} v(xdut.ai_cp)={vdd-1.77} v(xdut.ai_cn)={vdd-1.77} v(xdut.ai_e)=0.29 v(xdut.aq_vp)={vdd-0.96}
+ v(xdut.aq_vn)={vdd-0.96} v(xdut.aq_cp)={vdd-1.77} v(xdut.aq_cn)={vdd-1.77} v(xdut.aq_e)=0.29 v(xdut.bi_vp)={vdd-0.96} v(xdut.bi_vn)={vdd-0.96}
+ v(xdut.bi_cp)={vdd-1.77} v(xdut.bi_cn)={vdd-1.77} v(xdut.bi_e)=0.29 v(xdut.bq_vp)={vdd-0.96} v(xdut.bq_vn)={vdd-0.96} v(xdut.bq_cp)={vdd-1.77}
+ v(xdut.bq_cn)={vdd-1.77} v(xdut.bq_e)=0.29 v(xdut.xvma.ep)={vdd-0.85} v(xdut.xvma.en)={vdd-0.85} v(xdut.xvmb.ep)={vdd-0.85} v(xdut.xvmb.en)={vdd-0.85}
+ v(xdut.vb_in)=1.16 v(xdut.vref_d)={vdd-0.13}
