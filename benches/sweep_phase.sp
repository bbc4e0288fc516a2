* sweep_phase: both beams over 32 states, op and ac at 28 and 39 GHz, no noise
* ---------------------------------------------------------------------------
* sweep_phase.sp    state sweep without noise, for mismatch samples
* ---------------------------------------------------------------------------
* The sweep bench without its two .noise runs a state, so that a mismatch
* sample costs a third of a corner.

.include $ROOT/benches/fixture.sp

.control
set noaskquit
set with_noise = 0
.include $ROOT/benches/sweep_states.inc
.endc
.end
