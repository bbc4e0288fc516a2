* p1db: beam A at state 0, stepped-amplitude transient at 28 GHz
* ---------------------------------------------------------------------------
* p1db.sp    input 1 dB compression of beam A
* ---------------------------------------------------------------------------
* The step plan is written to p1db_steps.csv and the waveforms to
* p1db_wave.txt, which benches/p1db_post.py reduces.

.include $ROOT/benches/fixture.sp

* Gear integration, because the trapezoidal rule can stall on the HBT models
.options method=gear

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
set band = 28
.include $ROOT/benches/band_table.inc

op
let lv_level = v(vlv)
set lvl = "$&lv_level"
set ka = 0
set kb = 0
.include $ROOT/benches/codes_set.inc

* ---------------------------------------------------------------------------
* Step plan
* ---------------------------------------------------------------------------
* Available power in dBm. The two lowest steps are the small-signal
* reference, and 0.5 dB steps cover the 1 dB point at tt (near -17.4 dBm).
set levels = ( -40 -37 -32 -27 -23 -21 -19.5 -18.5 -18 -17.5 -17 -16.5 -16 -15 -13 -10 -7 -5 )

* Every step is 21 periods long and starts on a zero crossing. The post
* script reads the last 7 periods and checks them against the 7 before.
* The tran step is 1/64 of a period, so the linearized grid holds whole
* periods exactly.
setplot const
let period        = 1/28e9
let hold          = 21*period
let window_length = 7*period
let last_step     = $#levels - 1
let total         = $#levels*hold
set tstep = 0.558035714285714e-12
set tstop = "$&total"
echo "step,pin_dbm,emf_amp,freq_ghz,settle_start,window_start,window_stop" > p1db_steps.csv

* ---------------------------------------------------------------------------
* Stepped transient
* ---------------------------------------------------------------------------
* One transient, paused at each step boundary to alter the EMF amplitude.
* ngspice logs every pause as "Too many iterations without convergence"
* and "tran simulation interrupted". Neither is a failure here. A stop on
* the last boundary would leave the run paused, so none is set there.
set index = 0
foreach pin $levels
  let emf_amp = sqrt(0.8)*exp($pin*ln(10)/20)
  let settle_start = $index*hold
  let window_stop = ($index+1)*hold
  let window_start = window_stop - window_length
  set amp = "$&emf_amp"
  set boundary = "$&window_stop"
  echo "$index,$pin,$&emf_amp,28,$&settle_start,$&window_start,$&window_stop" >> p1db_steps.csv

  alter @vemf[sin] = [ 0 $amp 28e9 ]
  if $index lt $&last_step
    stop when time = $boundary
  end
  if $index eq 0
    tran $tstep $tstop 0 $tstep
  else
    resume
  end
  delete all

  let next = $index + 1
  set index = "$&next"
end

* ---------------------------------------------------------------------------
* Waveforms
* ---------------------------------------------------------------------------
linearize
let vout = v(outap) - v(outan)
set wr_singlescale
set wr_vecnames
wrdata p1db_wave.txt vout v(emf)
.endc
.end
