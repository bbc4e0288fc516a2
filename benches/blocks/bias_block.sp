* bias_block: hq_bias levels, currents, stress and power-up
* ---------------------------------------------------------------------------
* bias_block.sp    block testbench of hq_bias
* ---------------------------------------------------------------------------

.include $ROOT/spice/hq_bias.sp
* gmin stepping from the start and 1 Gohm shunts for the fast corner
.options method=gear reltol=1e-4 rshunt=1e9 noopiter

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

* VCC rises from 0 V to 3.3 V in 1 ns with the reference already flowing.
* The ramp waits 0.1 ns because the HBT model fails its first time step when
* VCC moves at 0 s with the helper saturated. The DC values serve the
* operating points.
vvcc    vcc 0 dc 3.3 pwl(0 0 0.1n 0 1.1n 3.3)
vvddlv  vddlv 0 1.2
iiref   0 iref 100u
rriref  iref 0 1meg

xbias   iref iref ptailbuf ptaila ptailb pdacai pdacaq pdacbi pdacbq
+       vbin vbbuf vbcas vrefd vcasn vcc vddlv 0 hq_bias

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

.subckt loaddiode d
xm d d 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends loaddiode

vmtailbuf ptailbuf itailbuf 0
vmtaila   ptaila   itaila   0
vmtailb   ptailb   itailb   0
vmdacai   pdacai   idacai   0
vmdacaq   pdacaq   idacaq   0
vmdacbi   pdacbi   idacbi   0
vmdacbq   pdacbq   idacbq   0
xlbuf   itailbuf loaddiode
xla     itaila   loaddiode
xlb     itailb   loaddiode
xlai    idacai   loaddiode
xlaq    idacaq   loaddiode
xlbi    idacbi   loaddiode
xlbq    idacbq   loaddiode

* DC loads, ramped with VCC so that no pin is pulled below ground
ilvbin  vbin  0 dc 100u pwl(0 0 0.1n 0 1.1n 100u)
ilvbbuf vbbuf 0 dc 30u  pwl(0 0 0.1n 0 1.1n 30u)
ilvbcas vbcas 0 dc 30u  pwl(0 0 0.1n 0 1.1n 30u)
ilvrefd vrefd 0 dc 4m   pwl(0 0 0.1n 0 1.1n 4m)
clvcasn vcasn 0 1p

* ---------------------------------------------------------------------------
* Target for VB_IN
* ---------------------------------------------------------------------------

* One input-pair device at 0.75 mA and its planned Vce of 1.07 V, driven by
* ideal sources, for comparison with VB_IN.
vtbase  tbase 0 1.2
xqtgt   tcoll tbase temit 0 npn13G2 Nx=1
itemit  temit 0 750u
etcoll  tcoll tvce temit 0 1
vtvce   tvce 0 1.07

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set noaskquit

* power-up at 27 C
tran 10p 100n 0 50p

* output currents and pin voltages, settled
foreach pin tailbuf taila tailb dacai dacaq dacbi dacbq
  meas tran iout_$pin avg i(vm$pin) from=95n to=100n
  let value = iout_$pin*1e6
  echo "i_{$pin}_ua = $&value"
end
foreach node vbin vbbuf vbcas vrefd vcasn
  meas tran vout_$node avg v($node) from=95n to=100n
end
let ddrop = v(vcc)-v(vrefd)
meas tran d_v avg ddrop from=95n to=100n
let casdrop = v(vcc)-v(vbcas)
meas tran vcc_minus_vb_cas_v avg casdrop from=95n to=100n

* settling, single-ended peak-to-peak over 95 to 100 ns
let ringmax = 0
foreach node itailbuf itaila itailb idacai idacaq idacbi idacbq vbin vbbuf vbcas vrefd vcasn
  meas tran pp_$node pp v($node) from=95n to=100n
  if pp_$node > ringmax
    let ringmax = pp_$node
  end
end
let ringmax = ringmax*1e3
echo "ringing_pp_mv = $&ringmax"

* supply current, the VREF_D load taken out
let icc = -i(vvcc)
meas tran icc_total avg icc from=95n to=100n
let value = icc_total*1e3 - 4
echo "icc_ma = $&value"

* collector-emitter voltage of every npn13G2
let vce_qref  = v(xbias.cref)-v(xbias.eref)
let vce_qhelp = v(xbias.chelp)-v(xbias.base)
let vce_qo1   = v(xbias.co1)-v(xbias.eo1)
let vce_qrep  = v(xbias.crep)-v(xbias.erep)
let vce_qd1   = v(vrefd)-v(xbias.nd1)
let vce_qd2   = v(xbias.nd1)-v(xbias.sbot)
let vce_qcas  = v(vcc)-v(vbcas)
let vcemax = 0
let vcemaxrun = 0
foreach dev qref qhelp qo1 qrep qd1 qd2 qcas
  meas tran vceset_$dev avg vce_$dev from=95n to=100n
  meas tran vcerun_$dev max vce_$dev from=0 to=100n
  if vceset_$dev > vcemax
    let vcemax = vceset_$dev
  end
  if vcerun_$dev > vcemaxrun
    let vcemaxrun = vcerun_$dev
  end
end
echo "vce_max_v = $&vcemax"
echo "vce_max_powerup_v = $&vcemaxrun"

* sg13_lv devices are only the load diodes, gate and drain on the pin
let lvmax = 0
foreach node itailbuf itaila itailb idacai idacaq idacbi idacbq
  meas tran lvrun_$node max v($node) from=0 to=100n
  if lvrun_$node > lvmax
    let lvmax = lvrun_$node
  end
end
echo "lv_max_v = $&lvmax"

* d, VB_IN and VB_CAS over temperature
foreach t -40 27 85
  set temp=$t
  set label=$t
  if $t < 0
    set label=m40
  end
  op
  let value = v(vcc)-v(vrefd)
  echo "d_{$label}c_v = $&value"
  let value = v(vbin)
  echo "vb_in_{$label}c_v = $&value"
  let value = (v(vbin) - (1.5 - v(temit)))*1e3
  echo "vb_in_error_{$label}c_mv = $&value"
  let value = v(vcc)-v(vbcas)
  echo "vcc_minus_vb_cas_{$label}c_v = $&value"
  let value = v(vcasn)
  echo "vcasn_{$label}c_v = $&value"
  let value = v(xbias.crep)-v(xbias.erep)
  echo "vce_qrep_{$label}c_v = $&value"
end
.endc

.end
