* ---------------------------------------------------------------------------
* nodeset.inc    starting guesses for the channel operating point
* ---------------------------------------------------------------------------
* Newton, gmin and source stepping all fail on the bias block's VREF_D and
* VB_IN loops when the whole channel starts from zero. These guesses are the
* bias block's own operating point at tt (benches/blocks/bias_block.sp); they
* only start the solver and do not hold any node.

.nodeset v(xdut.xbias.cref)=1.243
+ v(xdut.xbias.base)=0.989 v(xdut.xbias.eref)=0.199 v(xdut.xbias.chelp)=2.103 v(xdut.xbias.co1)=1.348
+ v(xdut.xbias.eo1)=0.199 v(xdut.xbias.pref)=1.839 v(xdut.xbias.nbias)=1.226 v(xdut.xbias.xrep)=2.174
+ v(xdut.xbias.rref)=1.884 v(xdut.xbias.sbot)=1.659 v(xdut.xbias.tail)=0.849 v(xdut.xbias.crep)=1.424
+ v(xdut.xbias.erep)=0.303 v(xdut.xbias.nd1)=2.415 v(xdut.xbias.tcas)=3.087 v(xdut.xbias.sense)=1.886
+ v(xdut.xbias.da)=2.085 v(xdut.xbias.gate)=2.268 v(xdut.xbias.scasn)=0.299 v(xdut.vb_in)=1.163
+ v(xdut.vb_buf)=1.156 v(xdut.vb_cas)=2.320 v(xdut.vref_d)=3.171 v(xdut.vcasn)=1.130
+ v(iref)=1.734
