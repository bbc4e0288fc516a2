* buf_split: buffer Vce split under VB_CAS laws, tail 0 to 100 %
* ---------------------------------------------------------------------------
* buf_split.sp    hq_buf pair and cascode Vce by VB_CAS law
* ---------------------------------------------------------------------------

.include $ROOT/spice/hq_buf.sp
.include $ROOT/spice/hq_core.sp
.include $ROOT/spice/hq_ind.sp

* ---------------------------------------------------------------------------
* Supplies and ideal bias
* ---------------------------------------------------------------------------
* blockrun names the process only in the model sections it puts ahead of
* the deck, so the control block reads it back from the lv NMOS corner
* parameter on a dummy source.
vprocess process 0       {sg13g2_lv_nmos_ctl}          $ 1.208 tt, 0.494 ss, 1.431 ff
rprocess process 0       1meg                          $ DC path for the dummy node

vcc      vcc     0       3.3                           $ corner supply, set below
vbbuf    vb_buf  0       1.40                          $ power bench level, set below
itail    vcc     it_buf  100u                          $ share of the 100 uA reference

* VB_CAS is VCC less a fixed part and a share of the buffer's own load
* drop. The drop is read from the collector nodes, so the law follows the
* rppd sheet value as a tail copy in a matched rppd would.
vfix     fix     0       0.6                           $ fixed part, set per case
vtrack   track   0       1                             $ tracking share, set per case
bcas     vb_cas  0       v = v(vcc) - v(fix) - v(track)*(v(vcc) - 0.5*(v(xbuf.op) + v(xbuf.on)))

* ---------------------------------------------------------------------------
* Source, 100 ohm differential
* ---------------------------------------------------------------------------
vsp      sp      0       dc 0 ac 0.5
vsn      sn      0       dc 0 ac -0.5
rsp      sp      rfp     50
rsn      sn      rfn     50

* ---------------------------------------------------------------------------
* Buffer and its load
* ---------------------------------------------------------------------------
xbuf     rfp rfn pin nin vb_buf vb_cas it_buf vcc 0 hq_buf

* filter and the eight input pairs, biased as in the channel at tt
xcore    pin nin ip in qp qn quad quad pair_ai quad quad pair_aq
+        quad quad pair_bi quad quad pair_bq 0 hq_core
xli      ip in vb_in hq_ind l=550p                     $ shunts as in hq_front
xlq      qp qn vb_in hq_ind l=550p
cwp      pin     0       14f                           $ buffer to filter wiring, as in hq_front
cwn      nin     0       14f
vbin     vb_in   0       1.09                          $ VB_IN at the shunt centre taps
vquad    quad    0       1.11                          $ quad emitters, which the pair collectors feed
iai      pair_ai 0       6m                            $ hq_vm tails at 100 uA
iaq      pair_aq 0       6m
ibi      pair_bi 0       6m
ibq      pair_bq 0       6m

.control
set noaskquit
let process = @vprocess[dc]

* ---------------------------------------------------------------------------
* Corner levels
* ---------------------------------------------------------------------------
* VB_BUF and VB_CAS are the last points of the power bench at each corner.
* The tracking part is the VB_CAS resistor's value times the tail copy and
* the cascode base current, both of which scale with the tail.
* The tables live in the const plot, ahead of the first analysis, so every
* later plot still sees them. A vector of one entry is a scalar that cannot
* be indexed, so tt repeats its only entry.
if process > 1.3
  set corners = ( fast_cold fast_hot )
  let supply = 3.465
  compose temps          values -40     85
  compose buffer_levels  values 1.4117  1.3927
  compose cascode_levels values 2.6911  2.5495
  compose tracking       values 0.1742  0.2595
else
  if process < 0.8
    set corners = ( slow_cold slow_hot )
    let supply = 3.135
    compose temps          values -40     85
    compose buffer_levels  values 1.4800  1.4125
    compose cascode_levels values 2.3639  2.1127
    compose tracking       values 0.1956  0.3692
  else
    set corners = ( tt )
    let supply = 3.3
    compose temps          values 27      27
    compose buffer_levels  values 1.4319  1.4319
    compose cascode_levels values 2.4208  2.4208
    compose tracking       values 0.2491  0.2491
  end
end

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* Law 0 is the bias block's VB_CAS with its tracking part taken off in
* proportion to the tail, lowered by the fixed value. Law 1 is VCC less
* the fixed value less the share times the load drop. compose reads a
* minus between two entries as a difference, so no entry after the first
* may be negative.
set cases = ( today raised30 split055 split060 split065 split063_share30 )
compose law    values 0     0     1     1     1     1
compose fixed  values 0     0.03  0.55  0.60  0.65  0.63
compose share  values 0     0     1     1     1     0.3

set tails = ( tail0 tail1 tail3 tail10 tail30 tail100 )
compose level  values 0     0.01  0.03  0.1   0.3   1

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
* Figures are kept in the const plot and printed after the last analysis.
* The solver's notes go to stderr unbuffered, and would split a figure line
* echoed while the sweep runs.
set quantities = ( vb_cas_v tail_ma pair_vce_v pair_vcb_v pair_ic_ma cascode_vce_v cascode_vcb_v cascode_ic_ma )

alter vcc dc = $&supply
foreach n 1 2
  if $n > $#corners
    break
  end
  set corner = $corners[$n]
  let temperature = temps[$n - 1]
  option temp = $&temperature
  let buffer_bias = buffer_levels[$n - 1]
  alter vbbuf dc = $&buffer_bias

  foreach c 1 2 3 4 5 6
    set case = $cases[$c]
    set pair_worst = 0
    set cascode_worst = 0

    foreach s 1 2 3 4 5 6
      set name = {$corner}_{$case}_$tails[$s]
      let fraction = level[$s - 1]

      * tail share
      let current = 100u*fraction
      alter itail dc = $&current

      * VB_CAS law
      if law[$c - 1] = 0
        let drop = supply - cascode_levels[$n - 1] - tracking[$n - 1]*(1 - fraction) + fixed[$c - 1]
        let follow = 0
      else
        let drop = fixed[$c - 1]
        let follow = share[$c - 1]
      end
      alter vfix dc = $&drop
      alter vtrack dc = $&follow
      op

      * worst pair and cascode devices
      let pair_vce_v = -10
      let pair_vcb_v = -10
      let cascode_vce_v = -10
      let cascode_vcb_v = -10
      foreach side p n
        foreach k 1 2 3 4
          let vce = v(xbuf.c{$side}) - v(xbuf.e{$side}{$k})
          if vce > pair_vce_v
            let pair_vce_v = vce
            let pair_ic_ma = 1e3*@q.xbuf.xq{$side}{$k}.qnpn13g2[ic]
          end
        end
        let vcb = v(xbuf.c{$side}) - v(xbuf.b{$side})
        if vcb > pair_vcb_v
          let pair_vcb_v = vcb
        end
        let vce = v(xbuf.o{$side}) - v(xbuf.c{$side})
        if vce > cascode_vce_v
          let cascode_vce_v = vce
          let cascode_ic_ma = 1e3*@q.xbuf.xqc{$side}1.qnpn13g2[ic]
        end
        let vcb = v(xbuf.o{$side}) - v(vb_cas)
        if vcb > cascode_vcb_v
          let cascode_vcb_v = vcb
        end
      end
      let tail_ma = -1e3*(@q.xbuf.xqp1.qnpn13g2[ie] + @q.xbuf.xqp2.qnpn13g2[ie] + @q.xbuf.xqp3.qnpn13g2[ie] + @q.xbuf.xqp4.qnpn13g2[ie] + @q.xbuf.xqn1.qnpn13g2[ie] + @q.xbuf.xqn2.qnpn13g2[ie] + @q.xbuf.xqn3.qnpn13g2[ie] + @q.xbuf.xqn4.qnpn13g2[ie])
      let vb_cas_v = v(vb_cas)

      * worst Vce from 1 % upward
      if fraction > 0
        if pair_vce_v > $pair_worst
          set pair_worst = "$&pair_vce_v"
        end
        if cascode_vce_v > $cascode_worst
          set cascode_worst = "$&cascode_vce_v"
        end
      end

      set row = ( "$&vb_cas_v" "$&tail_ma" "$&pair_vce_v" "$&pair_vcb_v" "$&pair_ic_ma" "$&cascode_vce_v" "$&cascode_vcb_v" "$&cascode_ic_ma" )
      setplot const
      foreach q 1 2 3 4 5 6 7 8
        let {$name}_{$quantities[$q]} = $row[$q]
      end

      * buffer gain into the filter at full tail
      if fraction > 0.5
        ac lin 12 28e9 39e9
        let gain = db((v(pin) - v(nin))/(v(rfp) - v(rfn)))
        let gain_28 = gain[0]
        let gain_39 = gain[11]
        set row = ( "$&gain_28" "$&gain_39" )
        setplot const
        let {$name}_gain_28ghz_db = $row[1]
        let {$name}_gain_39ghz_db = $row[2]
      end
      destroy all
    end

    setplot const
    let {$corner}_{$case}_pair_vce_worst_v = $pair_worst
    let {$corner}_{$case}_cascode_vce_worst_v = $cascode_worst
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
setplot const
foreach n 1 2
  if $n > $#corners
    break
  end
  foreach c 1 2 3 4 5 6
    set case = {$corners[$n]}_$cases[$c]
    foreach s 1 2 3 4 5 6
      foreach q 1 2 3 4 5 6 7 8
        print {$case}_{$tails[$s]}_{$quantities[$q]}
      end
    end
    print {$case}_tail100_gain_28ghz_db {$case}_tail100_gain_39ghz_db
    print {$case}_pair_vce_worst_v {$case}_cascode_vce_worst_v
  end
end
.endc
.end
