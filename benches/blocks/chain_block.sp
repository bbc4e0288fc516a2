* chain_block: buffer, filter and one beam with ideal bias, tt
.include $ROOT/spice/hq_ind.sp
.include $ROOT/spice/hq_buf.sp
.include $ROOT/spice/hq_core.sp
.include $ROOT/spice/hq_vm.sp
.param lsh=550p lout=1300p wi=0.9 wq=0.0 vctl=2.35

* supplies and ideal bias
vcc  vcc 0 3.3
vbin vb_in 0 1.16
vbbf vb_buf 0 1.16
vbcs vb_cas 0 2.3
itb  vcc it_buf 100u
ita  vcc it_a 100u
itb2 vcc it_b 100u

* source, 100 ohm differential
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rfp 50
rsn sn rfn 50

* channel
xbuf rfp rfn pin nin vb_buf vb_cas it_buf vcc 0 hq_buf
xcore pin nin ip in qp qn aicp aicn aie aqcp aqcn aqe bicp bicn bie bqcp bqcn bqe 0 hq_core
xli ip in vb_in hq_ind l={lsh}
xlq qp qn vb_in hq_ind l={lsh}

* beam A with ideal control voltages
.param dvi={0.02585*ln((1+wi)/(1-wi))} dvq={0.02585*ln((1+wq)/(1-wq))}
vaip aivp 0 {vctl-dvi/2}
vain aivn 0 {vctl+dvi/2}
vaqp aqvp 0 {vctl-dvq/2}
vaqn aqvn 0 {vctl+dvq/2}
xvma aicp aicn aie aivp aivn aqcp aqcn aqe aqvp aqvn oap oan it_a vcc 0 hq_vm
xloa oap oan vcc hq_ind l={lout}
rla oap oan 100

* beam B at zero weight
vbc bv 0 {vctl}
xvmb bicp bicn bie bv bv bqcp bqcn bqe bv bv obp obn it_b vcc 0 hq_vm
xlob obp obn vcc hq_ind l={lout}
rlb obp obn 100

.control
foreach l 400p 500p 600p 700p
alterparam lsh=$l
reset
echo lsh=$l
ac lin 12 28e9 39e9
let g = (v(oap)-v(oan))/(v(rfp)-v(rfn))
let gdb = db(g)
let vmg = db((v(oap)-v(oan))/(v(ip)-v(in)))
let ppf = db((v(ip)-v(in))/(v(pin)-v(nin)))
let bufg = db((v(pin)-v(nin))/(v(rfp)-v(rfn)))
let r1 = gdb[0]
let r2 = gdb[11]
let r3 = vmg[0]
let r4 = vmg[11]
let r5 = ppf[0]
let r6 = ppf[11]
let r7 = bufg[0]
let r8 = bufg[11]
echo "row $l" $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8
end
op
print v(pin) v(ip) v(aicp) v(aie) v(xvma.ep) v(oap) v(xbuf.op) v(xbuf.cp) v(xbuf.tail)
print -i(vcc)
ac lin 9 24e9 40e9
let g = (v(oap)-v(oan))/(v(rfp)-v(rfn))
let gdb = db(g)
let gph = ph(g)*180/pi
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
let qerr = (ph(vq)-ph(vi))*180/pi
let ppf = db(vi/(v(pin)-v(nin)))
let bufg = db((v(pin)-v(nin))/(v(rfp)-v(rfn)))
print frequency gdb gph qerr ppf bufg
.endc
.end
