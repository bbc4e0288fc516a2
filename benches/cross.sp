* cross: beam A held at states 5 and 21 while beam B steps, 28 and 39 GHz
* ---------------------------------------------------------------------------
* cross.sp    cross-beam disturbance of beam A
* ---------------------------------------------------------------------------
* Rows of beam A's gain go to cross.csv; benches/cross_post.py reduces them.

.include $ROOT/benches/fixture.sp

.control
set noaskquit
setplot const
.include $ROOT/codes/table_28.inc
.include $ROOT/codes/table_39.inc

let lv_level = @vlv[dc]
set lvl = "$&lv_level"
echo "a_state,b_state,freq_ghz,gain_re,gain_im" > cross.csv

foreach band 28 39
  .include $ROOT/benches/band_table.inc
  let band_hz = $band*1e9
  set freq = "$&band_hz"
  foreach ka 5 21
    foreach kb 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      .include $ROOT/benches/codes_set.inc
      ac lin 1 $freq $freq
      let gain = (v(outap)-v(outan))/(v(rfp)-v(rfn))
      let gain_re = real(gain)
      let gain_im = imag(gain)
      echo "$ka,$kb,$band,$&gain_re,$&gain_im" >> cross.csv
      destroy all
    end
  end
end
.endc
.end
