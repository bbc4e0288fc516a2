* steer_block: one DAC steering one modulator cell
* ---------------------------------------------------------------------------
* steer_block.sp    DAC and switching quad, offset and weight law
* ---------------------------------------------------------------------------

.include $ROOT/spice/hq_dac.sp
.include $ROOT/spice/hq_vm.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vcc     vcc     0   3.3
vdd     vdd_lv  0   1.2
vref    vref_d  0   3.1
vcasn   vcasn   0   1.1
* VB_CB 0.22 V below VCC, as hq_bias sets it at 27 C
vcb     vb_cb   0   3.08
iref    0       idac    100u
itail   0       itail   100u

* ---------------------------------------------------------------------------
* Code pins
* ---------------------------------------------------------------------------

vcode4  code4   0   0
vcode3  code3   0   0
vcode2  code2   0   0
vcode1  code1   0   0
vcode0  code0   0   0
rcode4  code4   d4  1k
rcode3  code3   d3  1k
rcode2  code2   d2  1k
rcode1  code1   d1  1k
rcode0  code0   d0  1k

xdac d4 d3 d2 d1 d0 vctl_p vctl_n vref_d idac vcasn vdd_lv vcc 0 hq_dac

* ---------------------------------------------------------------------------
* Modulator cell
* ---------------------------------------------------------------------------

* Ideal sinks stand in for the input pairs' collectors, and the tail drains
* sit at the channel's 0.25 V. The RF drive is single-ended on the I cell's
* C_P, so the share of that pair reads as (P - N)/(P + N) at the outputs.
* The Q cell carries its dc current with both control nodes at the mean of
* the I cell's, so it sets no share of its own.
icp     i_cp    0   dc 3m ac 1
icn     i_cn    0   dc 3m
iqp     q_cp    0   dc 3m
iqn     q_cn    0   dc 3m
vie     i_e     0   0.25
vqe     q_e     0   0.25
bqctl   q_vctl  0   v = 0.5*(v(vctl_p) + v(vctl_n))

xvm i_cp i_cn i_e vctl_p vctl_n q_cp q_cn q_e q_vctl q_vctl out_p out_n itail vb_cb vcc 0 hq_vm

vout_p  out_p   0   3.2
vout_n  out_n   0   3.2

.options method=gear reltol=1e-4

.control
set noaskquit

* ---------------------------------------------------------------------------
* Quad instances
* ---------------------------------------------------------------------------

* separate instances per quad transistor in hq_vm
set quads = ( 1 2 3 4 5 6 )

* ---------------------------------------------------------------------------
* Codes
* ---------------------------------------------------------------------------

* Index 0 to 15 holds +0 to +15, index 16 holds -15 and index 17 holds -10.
let dc_all   = vector(18)*0
let rf_all   = vector(18)*0
let gain_all = vector(18)*0
let step     = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 -15 -10
  let magnitude = abs($code)
  let sign = ($code lt 0)
  let b3 = floor(magnitude/8)
  let b2 = floor(magnitude/4) - 2*b3
  let b1 = floor(magnitude/2) - 4*b3 - 2*b2
  let b0 = magnitude - 8*b3 - 4*b2 - 2*b1
  alter vcode4 dc = 1.2*sign
  alter vcode3 dc = 1.2*b3
  alter vcode2 dc = 1.2*b2
  alter vcode1 dc = 1.2*b1
  alter vcode0 dc = 1.2*b0
  set index = $&step
  set tag = c$code
  if $code eq -15
    set tag = cm15
  end
  if $code eq -10
    set tag = cm10
  end

  * dc split of both pairs, from the quad collectors
  op
  let share_a = 0
  let share_b = 0
  let share_c = 0
  let share_d = 0
  foreach k $quads
    let share_a = share_a + @q.xvm.xqia{$k}.qnpn13g2[ic]
    let share_b = share_b + @q.xvm.xqib{$k}.qnpn13g2[ic]
    let share_c = share_c + @q.xvm.xqic{$k}.qnpn13g2[ic]
    let share_d = share_d + @q.xvm.xqid{$k}.qnpn13g2[ic]
  end
  let split = 0.5*((share_a - share_b)/(share_a + share_b) + (share_d - share_c)/(share_c + share_d))
  let dac_ua = -1e6*i(vref)
  set split_value = $&split
  if $code eq 0
    set vctl_value = $&v(vctl_p)
    set emitter_value = $&v(i_cp)
    set dac0_value = $&dac_ua
  end
  if $code eq 15
    set dac15_value = $&dac_ua
  end
  destroy all

  * small-signal share at 28 GHz
  ac lin 1 28e9 28e9
  let out_sum = i(vout_p) + i(vout_n)
  let rf_share = real((i(vout_p) - i(vout_n))/out_sum)
  let rf_gain = db(out_sum)
  set rf_value = $&rf_share
  set gain_value = $&rf_gain
  destroy all

  let dc_all[$index]   = $split_value
  let rf_all[$index]   = $rf_value
  let gain_all[$index] = $gain_value
  let step = step + 1
  echo {$tag}_dc_share = $split_value
  echo {$tag}_rf_share_28ghz = $rf_value
end

* ---------------------------------------------------------------------------
* Offset and weight law
* ---------------------------------------------------------------------------

* The LSB is one thirtieth of the measured span from -15 to +15, so the
* base-current scale of the law drops out. An offset moves +m and -m the
* same way, so their mean is the offset at magnitude m. The small-signal
* offsets are given against the full-scale share, as a state sees them.
let lsb          = (dc_all[15] - dc_all[16])/30
let offset       = dc_all[0]/lsb
let offset_mid   = 0.5*(dc_all[10] + dc_all[17])/lsb
let offset_full  = 0.5*(dc_all[15] + dc_all[16])/lsb
let rf_span      = 0.5*(rf_all[15] - rf_all[16])
let rf_offset    = 100*rf_all[0]/rf_span
let rf_off_mid   = 100*0.5*(rf_all[10] + rf_all[17])/rf_span
let rf_off_full  = 100*0.5*(rf_all[15] + rf_all[16])/rf_span
let codes        = vector(16)
let dc_law       = dc_all[0,15]
let law_error    = vecmax(abs((dc_law - dc_all[0])/lsb - codes))
let rf_law       = rf_all[0,15]
let rf_slope     = 16*(rf_all[1] - rf_all[0])
let rf_full      = rf_all[15] - rf_all[0]
let rf_full_db   = db(rf_full*16/15)
let rf_slope_db  = db(rf_slope)
let rf_bend_db   = db(rf_full/(15*(rf_all[1] - rf_all[0])))
let gain_spread  = vecmax(gain_all) - vecmin(gain_all)

echo offset_lsb = $&offset
echo offset_mid_lsb = $&offset_mid
echo offset_full_lsb = $&offset_full
echo offset_rf_pct = $&rf_offset
echo offset_rf_mid_pct = $&rf_off_mid
echo offset_rf_full_pct = $&rf_off_full
echo dc_law_error_max_lsb = $&law_error
echo rf_share_full_28ghz = $&rf_full
echo rf_share_full_db = $&rf_full_db
echo rf_share_slope_db = $&rf_slope_db
echo rf_law_bend_db = $&rf_bend_db
echo rf_sum_spread_db = $&gain_spread
echo vctl_c0_v = $vctl_value
echo quad_emitter_c0_v = $emitter_value
echo dac_current_c0_ua = $dac0_value
echo dac_current_c15_ua = $dac15_value
.endc

.end
