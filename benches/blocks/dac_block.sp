* dac_block: hq_dac driving a Gilbert quad over all 32 codes
* ---------------------------------------------------------------------------
* dac_block.sp    hq_dac with a switching-quad load, all codes
* ---------------------------------------------------------------------------

.include $ROOT/spice/hq_dac.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vcc     vcc     0   3.3
vdd     vdd_lv  0   1.2
vref    vref_d  0   3.17
vcasn   vcasn   0   1.1
iref    0       idac 100u

* ---------------------------------------------------------------------------
* Code pins
* ---------------------------------------------------------------------------

* The sign source steps +15 to -15 and back in the transient only.
vcode4  code4   0   dc 0 pulse(0 1.2 5n 100p 100p 40n 200n)
vcode3  code3   0   1.2
vcode2  code2   0   1.2
vcode1  code1   0   1.2
vcode0  code0   0   1.2
rcode4  code4   d4  1k
rcode3  code3   d3  1k
rcode2  code2   d2  1k
rcode1  code1   d1  1k
rcode0  code0   d0  1k

xdac d4 d3 d2 d1 d0 vctl_p vctl_n vref_d idac vcasn vdd_lv vcc 0 hq_dac

* ---------------------------------------------------------------------------
* Switching quad
* ---------------------------------------------------------------------------

* A larger DAC current lowers its own control node, so the pair-1 device on
* VCTL_N feeds out_p and a positive code gives a positive ratio. Equal dc
* tails leave the dc output ratio at zero, so the dc ratio is read from the
* pair-1 collector meters and the output ratio from an ac drive on tail 1.
* Each quad transistor is built as in hq_vm, six Nx1 instances with their
* own emitter resistors.
itail1  e1      0   dc 3m ac 1
itail2  e2      0   dc 3m

xq1_1   c1n    vctl_n  emit1_1  0  npn13G2 Nx=1
xr1_1   emit1_1  e1      0  rppd w=2u l=0.53u b=0
xq1_2   c1n    vctl_n  emit1_2  0  npn13G2 Nx=1
xr1_2   emit1_2  e1      0  rppd w=2u l=0.53u b=0
xq1_3   c1n    vctl_n  emit1_3  0  npn13G2 Nx=1
xr1_3   emit1_3  e1      0  rppd w=2u l=0.53u b=0
xq1_4   c1n    vctl_n  emit1_4  0  npn13G2 Nx=1
xr1_4   emit1_4  e1      0  rppd w=2u l=0.53u b=0
xq1_5   c1n    vctl_n  emit1_5  0  npn13G2 Nx=1
xr1_5   emit1_5  e1      0  rppd w=2u l=0.53u b=0
xq1_6   c1n    vctl_n  emit1_6  0  npn13G2 Nx=1
xr1_6   emit1_6  e1      0  rppd w=2u l=0.53u b=0
xq2_1   c1p    vctl_p  emit2_1  0  npn13G2 Nx=1
xr2_1   emit2_1  e1      0  rppd w=2u l=0.53u b=0
xq2_2   c1p    vctl_p  emit2_2  0  npn13G2 Nx=1
xr2_2   emit2_2  e1      0  rppd w=2u l=0.53u b=0
xq2_3   c1p    vctl_p  emit2_3  0  npn13G2 Nx=1
xr2_3   emit2_3  e1      0  rppd w=2u l=0.53u b=0
xq2_4   c1p    vctl_p  emit2_4  0  npn13G2 Nx=1
xr2_4   emit2_4  e1      0  rppd w=2u l=0.53u b=0
xq2_5   c1p    vctl_p  emit2_5  0  npn13G2 Nx=1
xr2_5   emit2_5  e1      0  rppd w=2u l=0.53u b=0
xq2_6   c1p    vctl_p  emit2_6  0  npn13G2 Nx=1
xr2_6   emit2_6  e1      0  rppd w=2u l=0.53u b=0
xq3_1   out_p  vctl_p  emit3_1  0  npn13G2 Nx=1
xr3_1   emit3_1  e2      0  rppd w=2u l=0.53u b=0
xq3_2   out_p  vctl_p  emit3_2  0  npn13G2 Nx=1
xr3_2   emit3_2  e2      0  rppd w=2u l=0.53u b=0
xq3_3   out_p  vctl_p  emit3_3  0  npn13G2 Nx=1
xr3_3   emit3_3  e2      0  rppd w=2u l=0.53u b=0
xq3_4   out_p  vctl_p  emit3_4  0  npn13G2 Nx=1
xr3_4   emit3_4  e2      0  rppd w=2u l=0.53u b=0
xq3_5   out_p  vctl_p  emit3_5  0  npn13G2 Nx=1
xr3_5   emit3_5  e2      0  rppd w=2u l=0.53u b=0
xq3_6   out_p  vctl_p  emit3_6  0  npn13G2 Nx=1
xr3_6   emit3_6  e2      0  rppd w=2u l=0.53u b=0
xq4_1   out_n  vctl_n  emit4_1  0  npn13G2 Nx=1
xr4_1   emit4_1  e2      0  rppd w=2u l=0.53u b=0
xq4_2   out_n  vctl_n  emit4_2  0  npn13G2 Nx=1
xr4_2   emit4_2  e2      0  rppd w=2u l=0.53u b=0
xq4_3   out_n  vctl_n  emit4_3  0  npn13G2 Nx=1
xr4_3   emit4_3  e2      0  rppd w=2u l=0.53u b=0
xq4_4   out_n  vctl_n  emit4_4  0  npn13G2 Nx=1
xr4_4   emit4_4  e2      0  rppd w=2u l=0.53u b=0
xq4_5   out_n  vctl_n  emit4_5  0  npn13G2 Nx=1
xr4_5   emit4_5  e2      0  rppd w=2u l=0.53u b=0
xq4_6   out_n  vctl_n  emit4_6  0  npn13G2 Nx=1
xr4_6   emit4_6  e2      0  rppd w=2u l=0.53u b=0

* pair-1 collector meters
vsense1n c1n    out_p   0
vsense1p c1p    out_n   0

vout_p  out_p   0   2.4
vout_n  out_n   0   2.4

.options method=gear reltol=1e-4

.control
set noaskquit

* ---------------------------------------------------------------------------
* Static sweep over the codes
* ---------------------------------------------------------------------------

* Every lv NMOS has its bulk on GND and every lv PMOS its bulk on VDD_LV, so
* the spread of these nodes and GND bounds the voltage on any lv device.
set lvnodes = ( vdd_lv idac d4 d3 d2 d1 d0 xdac.sign_bar xdac.sign xdac.ref_src xdac.ref_casc )
set lvnodes = ( $lvnodes xdac.src_fix_p xdac.src_fix_n xdac.casc_fix_p xdac.casc_fix_n )
set lvnodes = ( $lvnodes xdac.src_a xdac.mid_a xdac.casc_a_p xdac.casc_a_n )
foreach bit 0 1 2 3
  set lvnodes = ( $lvnodes xdac.src_b{$bit} xdac.on_{$bit} xdac.off_{$bit} xdac.clear_{$bit} )
  set lvnodes = ( $lvnodes xdac.casc_b{$bit}_p xdac.casc_b{$bit}_n )
end

let ideal_all   = vector(32)*0
let dac_all     = vector(32)*0
let split_all   = vector(32)*0
let ratio_all   = vector(32)*0
let rf_all      = vector(32)*0
let total_all   = vector(32)*0
let supply_all  = vector(32)*0
let spread_all  = vector(32)*0
let codes_run   = 0

foreach sign 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let magnitude = 8*$b3 + 4*$b2 + 2*$b1 + $b0
          let code = 16*$sign + magnitude
          let ideal = (1 - 2*$sign)*magnitude/16
          set tag = c$&code
          set index = $&code
          set ideal_value = $&ideal
          alter vcode4 dc = 1.2*$sign
          alter vcode3 dc = 1.2*$b3
          alter vcode2 dc = 1.2*$b2
          alter vcode1 dc = 1.2*$b1
          alter vcode0 dc = 1.2*$b0

          * operating point
          op
          let i_p = @n.xdac.xcas_fix_p.nsg13_hv_nmos[ids] + @n.xdac.xcas_a_p.nsg13_hv_nmos[ids]
          let i_n = @n.xdac.xcas_fix_n.nsg13_hv_nmos[ids] + @n.xdac.xcas_a_n.nsg13_hv_nmos[ids]
          foreach bit 0 1 2 3
            let i_p = i_p + @n.xdac.xcas_b{$bit}_p.nsg13_hv_nmos[ids]
            let i_n = i_n + @n.xdac.xcas_b{$bit}_n.nsg13_hv_nmos[ids]
          end
          let total = i_p + i_n
          let dac_weight = (i_p - i_n)/total
          let split = (i(vsense1n) - i(vsense1p))/(i(vsense1n) + i(vsense1p))
          let supply = -i(vdd)
          let high = 0
          let low = 0
          foreach node $lvnodes
            let level = v($node)
            let high = high + (level - high)*(level gt high)
            let low = low + (level - low)*(level lt low)
          end
          let spread = high - low
          let i_p_ua = 1e6*i_p
          let i_n_ua = 1e6*i_n
          let total_ua = 1e6*total
          let split_error = split - $ideal_value
          echo {$tag}_i_p_ua = $&i_p_ua
          echo {$tag}_i_n_ua = $&i_n_ua
          echo {$tag}_i_sum_ua = $&total_ua
          echo {$tag}_ratio = $&split
          echo {$tag}_ratio_error = $&split_error
          echo {$tag}_vctl_p_v = $&v(vctl_p)
          echo {$tag}_vctl_n_v = $&v(vctl_n)
          set dac_value = $&dac_weight
          set split_value = $&split
          set total_value = $&total
          set supply_value = $&supply
          set spread_value = $&spread

          * steering share of the tail-1 drive, low frequency and 28 GHz
          ac lin 1 1e6 1e6
          let ratio = real((i(vout_p) - i(vout_n))/(i(vout_p) + i(vout_n)))
          set ratio_value = $&ratio
          ac lin 1 28e9 28e9
          let rf_ratio = real((i(vout_p) - i(vout_n))/(i(vout_p) + i(vout_n)))
          set rf_value = $&rf_ratio
          echo {$tag}_ac_ratio_1mhz = $ratio_value
          echo {$tag}_ac_ratio_28ghz = $rf_value

          let ideal_all[$index]  = $ideal_value
          let dac_all[$index]    = $dac_value
          let split_all[$index]  = $split_value
          let ratio_all[$index]  = $ratio_value
          let rf_all[$index]     = $rf_value
          let total_all[$index]  = $total_value
          let supply_all[$index] = $supply_value
          let spread_all[$index] = $spread_value
          let codes_run = codes_run + 1
          destroy all
        end
      end
    end
  end
end

* The quad base current adds to each diode current in proportion to the other
* side's DAC current, which scales every weight by about 1 - 12 mA/(beta 1 mA).
* That scale is a gain, so the error about the fitted scale is printed too.
* The quad's emitter resistance compresses the small-signal share further,
* and no diode law cancels it.
let weight_error_max     = vecmax(abs(split_all - ideal_all))
let weight_scale         = mean(split_all*ideal_all)/mean(ideal_all*ideal_all)
let weight_shape_max     = vecmax(abs(split_all - weight_scale*ideal_all))
let dac_weight_error_max = vecmax(abs(dac_all - ideal_all))
let ac_error_max         = vecmax(abs(ratio_all - ideal_all))
let rf_error_max         = vecmax(abs(rf_all - ideal_all))
let rf_scale             = mean(rf_all*ideal_all)/mean(ideal_all*ideal_all)
let rf_shape_max         = vecmax(abs(rf_all - rf_scale*ideal_all))
let total_pp_ua          = 1e6*(vecmax(total_all) - vecmin(total_all))
let total_mean_ua        = 1e6*mean(total_all)
let lv_voltage_max       = vecmax(spread_all)
let supply_op_ua         = 1e6*vecmax(supply_all)

echo codes_run = $&codes_run
echo weight_error_max = $&weight_error_max
echo weight_scale = $&weight_scale
echo weight_shape_error_max = $&weight_shape_max
echo dac_weight_error_max = $&dac_weight_error_max
echo ac_weight_error_max_1mhz = $&ac_error_max
echo rf_weight_error_max_28ghz = $&rf_error_max
echo rf_weight_scale_28ghz = $&rf_scale
echo rf_weight_shape_error_max_28ghz = $&rf_shape_max
echo total_current_mean_ua = $&total_mean_ua
echo total_current_pp_ua = $&total_pp_ua
echo lv_voltage_max_v = $&lv_voltage_max
echo vdd_lv_current_op_max_ua = $&supply_op_ua

* ---------------------------------------------------------------------------
* Sign step, +15 to -15 and back
* ---------------------------------------------------------------------------

alter vcode4 dc = 0
alter vcode3 dc = 1.2
alter vcode2 dc = 1.2
alter vcode1 dc = 1.2
alter vcode0 dc = 1.2
tran 10p 90n

let vdiff = v(vctl_p) - v(vctl_n)
meas tran level_minus find vdiff at=44.9n
meas tran level_plus find vdiff at=89.9n
meas tran supply_tran avg i(vdd) from=0 to=90n
let band = 0.01*abs(level_plus - level_minus)
let outside_1 = (abs(vdiff - level_minus) gt band)*(time gt 5n)*(time lt 45n)*time
let outside_2 = (abs(vdiff - level_plus) gt band)*(time gt 45.1n)*(time lt 90n)*time
let settle_1 = 1e9*(vecmax(outside_1) - 5n)
let settle_2 = 1e9*(vecmax(outside_2) - 45.1n)
let supply_tran_ua = -1e6*supply_tran
let step_mv = 1e3*abs(level_plus - level_minus)

* node spread taken at each time point
let high = 0*v(vdd_lv)
let low = 0*v(vdd_lv)
foreach node $lvnodes
  let level = v($node)
  let high = high + (level - high)*(level gt high)
  let low = low + (level - low)*(level lt low)
end
let lv_tran = vecmax(high - low)

echo sign_step_mv = $&step_mv
echo settle_1pct_to_minus15_ns = $&settle_1
echo settle_1pct_to_plus15_ns = $&settle_2
echo vdd_lv_current_tran_ua = $&supply_tran_ua
echo lv_voltage_max_tran_v = $&lv_tran
.endc

.end
