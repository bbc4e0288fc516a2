* p1db_states: both beams at one state, stepped-amplitude transient at 28 or 39 GHz
* ---------------------------------------------------------------------------
* p1db_states.sp    input 1 dB compression of both beams
* ---------------------------------------------------------------------------
* The run's state and band come in as the parameters state and band. The
* step plan goes to p1db_steps.csv and both outputs to p1db_wave.txt, which
* benches/p1db_post.py --beams reduces.

.include $ROOT/benches/fixture.sp

.param state=0 band=28

* Dummy sources carry the two parameters into the control block
Vstate state_level 0 dc {state}
Vband  band_level  0 dc {band}

* Gear integration, because the trapezoidal rule can stall on the HBT models
.options method=gear

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
.include $ROOT/codes/table_39.inc

* ngspice reads a parameter such as 3.0 as 3.0000000000000004, so both are
* rounded before they index the table or pick the band.
let state_value = @vstate[dc]
let band_value  = @vband[dc]
let lv_level    = @vlv[dc]
let state_whole = floor(state_value + 0.5)
let band_whole  = floor(band_value + 0.5)
set state = "$&state_whole"
set band  = "$&band_whole"
set lvl   = "$&lv_level"
echo "state = $state"
echo "band_ghz = $band"
if state_whole < 0 | state_whole > 31 | abs(state_value - state_whole) > 1e-6
  echo "p1db_states: state $&state_value is not one of 0 to 31"
  quit 1
end
if abs(band_value - band_whole) > 1e-6
  echo "p1db_states: band $&band_value is neither 28 nor 39"
  quit 1
end

* ---------------------------------------------------------------------------
* Band and state
* ---------------------------------------------------------------------------
* The tran step is 1/64 of a period, written out in full, because a value
* passed through a vector keeps only six digits and the post script needs
* whole periods to 1 ppm.
if band_whole eq 28
  set freq  = 28e9
  set tstep = 0.558035714285714e-12
else
  if band_whole eq 39
    set freq  = 39e9
    set tstep = 0.400641025641026e-12
  else
    echo "p1db_states: band $band is neither 28 nor 39"
    quit 1
  end
end
.include $ROOT/benches/band_table.inc

set ka = $state
set kb = $state
.include $ROOT/benches/codes_set.inc

* ---------------------------------------------------------------------------
* Step plan
* ---------------------------------------------------------------------------
* Available power in dBm. Two small-signal reference steps, then 1 dB steps
* across the compression region of every state.
set levels = ( -40 -37 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 )

* Periods a step. The post script reads the last period of each step and
* checks it against the period before. The output lags the source by about
* a period and rings after each step, for longer at 39 GHz. The first step
* starts from rest and the third follows a 15 dB jump, so both are held
* longer.
setplot const
if $band eq 28
  compose holds values 8 6 8 5 5 5 5 5 5 5 5 5 5
else
  compose holds values 10 8 10 7 7 7 7 7 7 7 7 7 7
end
let period        = 1/$freq
let window_length = period
let last_step     = $#levels - 1
let total         = mean(holds)*length(holds)*period
set tstop = "$&total"
echo "step,pin_dbm,emf_amp,freq_ghz,settle_start,window_start,window_stop" > p1db_steps.csv

* ---------------------------------------------------------------------------
* Stepped transient
* ---------------------------------------------------------------------------
* One transient, paused at each step boundary to alter the EMF amplitude.
* Every boundary falls on a zero crossing. ngspice logs every pause as "Too
* many iterations without convergence" and "tran simulation interrupted".
* Neither is a failure here. A stop on the last boundary would leave the
* run paused, so none is set there.
set index = 0
set elapsed = 0
foreach pin $levels
  let emf_amp = sqrt(0.8)*exp($pin*ln(10)/20)
  let stop_count = $elapsed + holds[$index]
  let settle_start = $elapsed*period
  let window_stop = stop_count*period
  let window_start = window_stop - window_length
  set amp = "$&emf_amp"
  set boundary = "$&window_stop"
  echo "$index,$pin,$&emf_amp,$band,$&settle_start,$&window_start,$&window_stop" >> p1db_steps.csv

  alter @vemf[sin] = [ 0 $amp $freq ]
  if $index lt $&last_step
    stop when time = $boundary
  end
  if $index eq 0
    tran $tstep $tstop 0 $tstep
  else
    resume
  end
  delete all

  set elapsed = "$&stop_count"
  let next = $index + 1
  set index = "$&next"
end

* ---------------------------------------------------------------------------
* Waveforms
* ---------------------------------------------------------------------------
linearize
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
set wr_singlescale
set wr_vecnames
wrdata p1db_wave.txt vouta voutb v(emf)
.endc
.end
