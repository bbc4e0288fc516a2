* bias: loop gain of the hq_bias base-current compensation loop
* ---------------------------------------------------------------------------
* bias.sp    helper-loop gain and phase margin of hq_bias
* ---------------------------------------------------------------------------

.include $ROOT/spice/hq_bias.sp
.param vdd=3.3 vdd_lv=1.2

* The plain Newton start drives the HBT thermal nodes to NaN at the fast
* corner. Stepping gmin from the start, with 1 Gohm shunts, converges there.
.options rshunt=1e9 noopiter

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

vvcc    vcc 0 {vdd}
vvddlv  vddlv 0 {vdd_lv}
iiref   0 iref 100u
rriref  iref 0 1meg

* ---------------------------------------------------------------------------
* Loop break between IREF and IREF_S
* ---------------------------------------------------------------------------

* IREF returns the loop and IREF_S carries it forward; the two injections
* are combined below by Tian's method.
vinj    iref irefs dc 0 ac 0
iinj    0 irefs dc 0 ac 0

xbias   iref irefs itailbuf itaila itailb idacai idacaq idacbi idacbq
+       vbin vbbuf vbcas vrefd vcasn vcc vddlv 0 hq_bias

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

.subckt loaddiode d
xm d d 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends loaddiode

xlbuf   itailbuf loaddiode
xla     itaila   loaddiode
xlb     itailb   loaddiode
xlai    idacai   loaddiode
xlaq    idacaq   loaddiode
xlbi    idacbi   loaddiode
xlbq    idacbq   loaddiode
ilvbin  vbin  0 100u
ilvbbuf vbbuf 0 30u
ilvbcas vbcas 0 30u
ilvrefd vrefd 0 4m
clvcasn vcasn 0 1p

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set noaskquit
save v(iref) v(irefs) i(vinj)

* voltage injection
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 1k 1T
let vret = v(iref)
let vfwd = v(irefs)

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 1T
let iret = i(vinj)

let tv = -ac1.vret/ac1.vfwd
let ti = -iret/(iret + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = abs(loop)
let loopdeg = 180/pi*cph(loop)

let dcgain = loopmag[0]
echo "loop_gain_dc = $&dcgain"
meas ac unity_gain_hz when loopmag=1 fall=1
if unity_gain_hz > 0
  meas ac phase_at_unity find loopdeg at=$&unity_gain_hz
  let pm = 180 + phase_at_unity
  echo "unity_gain_hz = $&unity_gain_hz"
  echo "phase_margin_deg = $&pm"
end
.endc

.end
