* ---------------------------------------------------------------------------
* quad_states.inc    states at which the quad bench reads each band
* ---------------------------------------------------------------------------
* Control-language lines, also read by benches/sweep_post.py. A mismatch
* draw shifts every state's signed error about the same way, so both ends
* of each band's signed range can be the worst: the largest and the
* smallest signed error over the 32 states, at every corner. The sweep's
* quad_gap rows fail when the worst state moves off this list.
set quad_states_28 = ( 15 8 )
set quad_states_39 = ( 15 7 )
