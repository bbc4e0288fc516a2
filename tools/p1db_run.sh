#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# p1db_run.sh    one compression run of both beams
# ---------------------------------------------------------------------------
# usage: tools/p1db_run.sh FOLDER STATE BAND
# P1DB_RUN is the run's command with STATE and BAND in place of the values.
# A failed run still exits 0, because tools/p1db_table.py lists it.
set -uo pipefail

folder=$1
state=$2
band=$3
name=${state}_${band}
command=${P1DB_RUN:?P1DB_RUN is not set}
command=${command//STATE/$state}
command=${command//BAND/$band}

echo "start $band GHz state $state"
/usr/bin/time -f "%e %U %S" -o "$folder/$name.time" $command > "$folder/$name.log" 2>&1

# figures or reason from signoff's line for the run
line=$(grep -E "^p1db_states " "$folder/$name.log" | tail -1 | sed 's/^[^:]*: //')
figure() { grep -oE "$1=-?[0-9.]+" <<< "$line" | cut -d= -f2; }
times=$(tail -1 "$folder/$name.time" 2>/dev/null)
wall=$(awk '{ printf "%.0f", $1 }' <<< "$times")
cpu=$(awk '{ printf "%.0f", $2 + $3 }' <<< "$times")
a=$(figure ip1db_a_dbm)
b=$(figure ip1db_b_dbm)
if [[ -n $a && -n $b ]]; then
  echo "end   $band GHz state $state: A $a dBm, B $b dBm, ${cpu:-?} s CPU, ${wall:-?} s wall"
else
  echo "end   $band GHz state $state: failed, ${line:-no result line in $folder/$name.log}"
fi
