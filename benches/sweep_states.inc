* ---------------------------------------------------------------------------
* sweep_states.inc    state loop of the sweep benches
* ---------------------------------------------------------------------------
* Control-language lines. Both beams take the same state, so one ac gives
* both beams' gains; $with_noise adds one .noise per beam. Each analysis
* solves its own operating point, which is most of the run's time.

setplot const
.include $ROOT/codes/table_28.inc
.include $ROOT/codes/table_39.inc

let lv_level = @vlv[dc]
set lvl = "$&lv_level"
if $with_noise eq 1
  echo "beam,state,freq_ghz,gain_re,gain_im,quad_deg,nf_db" > sweep.csv
else
  echo "beam,state,freq_ghz,gain_re,gain_im,quad_deg" > sweep.csv
end

foreach band 28 39

  .include $ROOT/benches/band_table.inc
  let band_hz = $band*1e9
  set freq = "$&band_hz"

  foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

    * codes
    set ka = $state
    set kb = $state
    .include $ROOT/benches/codes_set.inc

    * gains at the pins
    ac lin 1 $freq $freq

    * The input is not terminated, so the pins see more than half the EMF.
    * The datasheet refers the gain to the EMF with this ratio, which no
    * code moves.
    if $state eq 0
      if $band eq 28
        let pins_per_emf_28_db = db(v(rfp)-v(rfn))
        print pins_per_emf_28_db
      else
        let pins_per_emf_39_db = db(v(rfp)-v(rfn))
        print pins_per_emf_39_db
      end
    end
    let gain = (v(outap)-v(outan))/(v(rfp)-v(rfn))
    let gain_re = real(gain)
    let gain_im = imag(gain)
    set gare = "$&gain_re"
    set gaim = "$&gain_im"
    let gain = (v(outbp)-v(outbn))/(v(rfp)-v(rfn))
    let gain_re = real(gain)
    let gain_im = imag(gain)
    set gbre = "$&gain_re"
    set gbim = "$&gain_im"

    * signed quadrature error at the input-pair bases
    .include $ROOT/benches/tap_skew.inc
    set quad = "$&skew"
    destroy all

    if $with_noise eq 1

      * noise figure of each beam, 100 ohm source at 290 K
      noise v(outap,outan) vemf lin 1 $freq $freq
      let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
      set nfa = "$&nf"
      destroy all
      noise v(outbp,outbn) vemf lin 1 $freq $freq
      let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
      set nfb = "$&nf"
      destroy all
      echo "A,$state,$band,$gare,$gaim,$quad,$nfa" >> sweep.csv
      echo "B,$state,$band,$gbre,$gbim,$quad,$nfb" >> sweep.csv

    else
      echo "A,$state,$band,$gare,$gaim,$quad" >> sweep.csv
      echo "B,$state,$band,$gbre,$gbim,$quad" >> sweep.csv
    end
  end
end
