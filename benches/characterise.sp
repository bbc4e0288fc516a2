* characterise: every cell code of both beams at 28 and 39 GHz
* ---------------------------------------------------------------------------
* characterise.sp    cell-by-cell code characterisation for the chooser
* ---------------------------------------------------------------------------
* One cell steps through its 31 signed codes while every other code pin is
* at zero. Rows go to characterisation.csv, which tools/codes.py reads.
* Loop words are numbers, because an if compares vectors, not words.

.include $ROOT/benches/fixture.sp

.control
set noaskquit
let lv_level = @vlv[dc]
set lvl = "$&lv_level"
echo "beam,cell,code,freq_ghz,gain_re,gain_im" > characterisation.csv

foreach beam 1 2
  if $beam eq 1
    set beam_label = A
    set outp = outap
    set outn = outan
  else
    set beam_label = B
    set outp = outbp
    set outn = outbn
  end
  foreach cell 1 2
    if $cell eq 1
      set cell_label = I
    else
      set cell_label = Q
    end
    foreach code -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

      * sign-magnitude bits
      setplot const
      let magnitude = abs($code)
      let bit4 = $lvl*($code lt 0)
      let bit3 = $lvl*floor(magnitude/8)
      let bit2 = $lvl*(floor(magnitude/4) - 2*floor(magnitude/8))
      let bit1 = $lvl*(floor(magnitude/2) - 2*floor(magnitude/4))
      let bit0 = $lvl*(magnitude - 2*floor(magnitude/2))
      set level4 = "$&bit4"
      set level3 = "$&bit3"
      set level2 = "$&bit2"
      set level1 = "$&bit1"
      set level0 = "$&bit0"

      * drive the cell under test
      .include $ROOT/benches/codes_zero.inc
      if $beam eq 1
        if $cell eq 1
          alter @vai4[dc] = $level4
          alter @vai3[dc] = $level3
          alter @vai2[dc] = $level2
          alter @vai1[dc] = $level1
          alter @vai0[dc] = $level0
        else
          alter @vaq4[dc] = $level4
          alter @vaq3[dc] = $level3
          alter @vaq2[dc] = $level2
          alter @vaq1[dc] = $level1
          alter @vaq0[dc] = $level0
        end
      else
        if $cell eq 1
          alter @vbi4[dc] = $level4
          alter @vbi3[dc] = $level3
          alter @vbi2[dc] = $level2
          alter @vbi1[dc] = $level1
          alter @vbi0[dc] = $level0
        else
          alter @vbq4[dc] = $level4
          alter @vbq3[dc] = $level3
          alter @vbq2[dc] = $level2
          alter @vbq1[dc] = $level1
          alter @vbq0[dc] = $level0
        end
      end

      * both bands from one sweep, 1 GHz steps
      ac lin 12 28e9 39e9
      let gain = (v($outp)-v($outn))/(v(rfp)-v(rfn))
      let re28 = real(gain[0])
      let im28 = imag(gain[0])
      let re39 = real(gain[11])
      let im39 = imag(gain[11])
      echo "$beam_label,$cell_label,$code,28,$&re28,$&im28" >> characterisation.csv
      echo "$beam_label,$cell_label,$code,39,$&re39,$&im39" >> characterisation.csv
      destroy all
    end
  end
end
.endc
.end
