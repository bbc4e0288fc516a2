* sweep: both beams over 32 states, op, ac and noise at 28 and 39 GHz
* ---------------------------------------------------------------------------
* sweep.sp    state sweep of the whole channel
* ---------------------------------------------------------------------------
* Each beam steps through its 32 states with the other beam at state 0.
* One row a state goes to sweep.csv; benches/sweep_post.py reduces it.
* Loop words are numbers, because an if compares vectors, not words.

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.inc

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
.include $ROOT/codes/table_39.inc

let lv_level = @vlv[dc]
set lvl = "$&lv_level"
echo "beam,state,freq_ghz,gain_re,gain_im,nf_db" > sweep.csv

foreach band 28 39

  .include $ROOT/benches/band_table.inc
  let band_hz = $band*1e9
  set freq = "$&band_hz"

  foreach beam 1 2
    foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

      * codes
      if $beam eq 1
        set label = A
        set ka = $state
        set kb = 0
        set outp = outap
        set outn = outan
      else
        set label = B
        set ka = 0
        set kb = $state
        set outp = outbp
        set outn = outbn
      end
      .include $ROOT/benches/codes_set.inc

      * gain at the pins
      ac lin 1 $freq $freq
      let gain = (v($outp)-v($outn))/(v(rfp)-v(rfn))
      let gain_re = real(gain)
      let gain_im = imag(gain)
      set gre = "$&gain_re"
      set gim = "$&gain_im"

      * noise figure, 100 ohm source at 290 K
      noise v($outp,$outn) vemf lin 1 $freq $freq
      let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
      set nfs = "$&nf"

      echo "$label,$state,$band,$gre,$gim,$nfs" >> sweep.csv
      destroy all
    end
  end
end
.endc
.end
