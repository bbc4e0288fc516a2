* sweep: both beams over 32 states, op, ac and noise at 28 and 39 GHz
* ---------------------------------------------------------------------------
* sweep.sp    state sweep of the whole channel
* ---------------------------------------------------------------------------
* Both beams step through their 32 states together. One row a beam and
* state goes to sweep.csv; benches/sweep_post.py reduces it. Loop words are
* numbers, because an if compares vectors, not words.

.include $ROOT/benches/fixture.sp

.control
set noaskquit
set with_noise = 1
.include $ROOT/benches/sweep_states.inc
.endc
.end
