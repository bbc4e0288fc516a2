* bias: loop gain of every feedback loop of hq_bias, with the channel as its load
* ---------------------------------------------------------------------------
* bias.sp    loop gain and phase margin of every bias loop
* ---------------------------------------------------------------------------
* The channel (hq_chan) and hq_bias are instanced apart so that each loop
* can be opened at its pair of ports: the base-current helper (IREF and
* IREF_S), the VREF_D regulator (EA_OUT and PASS_G) and the VB_IN replica
* loop (REP_C and FOL_G). Each loop is measured by Tian's method, with a
* voltage and then a current injected at its break, the other loops closed.

.include $ROOT/benches/drive.sp

* ---------------------------------------------------------------------------
* Channel and bias with their loops opened
* ---------------------------------------------------------------------------
Xchan rfp rfn outap outan outbp outbn
+     ai4 ai3 ai2 ai1 ai0 aq4 aq3 aq2 aq1 aq0
+     bi4 bi3 bi2 bi1 bi0 bq4 bq3 bq2 bq1 bq0
+     it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+     vb_in vb_buf vb_cas vb_cb vref_d vcasn vcc vlv 0 hq_chan
Xbias iref iref_s ea_out pass_g rep_c fol_g it_buf it_a it_b idac_ai idac_aq idac_bi idac_bq
+     vb_in vb_buf vb_cas vb_cb vref_d vcasn vcc vlv 0 hq_bias

* injections: the voltage source runs from the loop's return to its forward
* node, the current source feeds the forward node
Vhelp iref   iref_s dc 0 ac 0
Ihelp 0      iref_s dc 0 ac 0
Vreg  ea_out pass_g dc 0 ac 0
Ireg  0      pass_g dc 0 ac 0
Vrep  rep_c  fol_g  dc 0 ac 0
Irep  0      fol_g  dc 0 ac 0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set noaskquit
setplot const
let margin_min = 1000

foreach loop help reg rep

  * forward and return nodes of this loop
  if $loop eq help
    set fwd = iref_s
    set ret = iref
  end
  if $loop eq reg
    set fwd = pass_g
    set ret = ea_out
  end
  if $loop eq rep
    set fwd = fol_g
    set ret = rep_c
  end

  * voltage injection
  alter @v$loop[acmag] = 1
  alter @i$loop[acmag] = 0
  ac dec 20 1k 100G
  let vret = v($ret)
  let vfwd = v($fwd)
  set vplot = "$curplot"

  * current injection
  alter @v$loop[acmag] = 0
  alter @i$loop[acmag] = 1
  ac dec 20 1k 100G
  let iret = i(v$loop)
  alter @i$loop[acmag] = 0

  let tv = -{$vplot}.vret/{$vplot}.vfwd
  let ti = -iret/(iret + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = abs(loop)
  let loopdeg = 180/pi*cph(loop)
  let dcgain = loopmag[0]
  echo "{$loop}_gain_dc = $&dcgain"

  * margin at the first unity crossing
  meas ac unity_hz when loopmag=1 fall=1
  meas ac phase_deg find loopdeg at=unity_hz
  let pm = 180 + phase_deg
  let pm = pm - 360*floor(pm/360)
  echo "{$loop}_unity_hz = $&unity_hz"
  echo "{$loop}_margin_deg = $&pm"
  if $loop eq help
    echo "phase_margin_deg = $&pm"
  end
  set margin = "$&pm"
  setplot const
  let value = $margin
  if value lt margin_min
    let margin_min = value
  end
end

echo "margin_min_deg = $&margin_min"
.endc
.end
