* quad: quadrature at the modulator input-pair bases, 28 and 39 GHz
* ---------------------------------------------------------------------------
* quad.sp    filter quadrature error under mismatch
* ---------------------------------------------------------------------------
* Each band runs its own table at the states of benches/quad_states.inc,
* both beams at the same state, as the sweep runs them. The pairs' load on
* the filter moves with code, so the error depends on the state; the sweep
* reads every state and its quad_gap rows hold this list to the worst. The
* A and B pairs of one phase share a filter tap, so one reading of the taps
* covers all four pairs.

.include $ROOT/benches/fixture.sp

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
.include $ROOT/codes/table_39.inc
.include $ROOT/benches/quad_states.inc
let lv_level = @vlv[dc]
set lvl = "$&lv_level"

foreach band 28 39
  .include $ROOT/benches/band_table.inc
  let band_hz = $band*1e9
  set freq = "$&band_hz"
  if $band eq 28
    set states = ( $quad_states_28 )
  else
    set states = ( $quad_states_39 )
  end
  set worst = 0

  foreach state $states
    set ka = $state
    set kb = $state
    .include $ROOT/benches/codes_set.inc
    ac lin 1 $freq $freq
    .include $ROOT/benches/tap_skew.inc
    let error = abs(skew)
    let amplitude = real(db(vq/vi))
    echo error_{$band}_s{$state}_deg = $&error
    echo amplitude_{$band}_s{$state}_db = $&amplitude
    let larger = (error + $worst + abs(error - $worst))/2
    set worst = "$&larger"
    destroy all
  end

  echo error_{$band}_deg = $worst
end
.endc
.end
