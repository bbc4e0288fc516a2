#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# corners_run.sh    one timed bench run of make corners
# ---------------------------------------------------------------------------
# usage: tools/corners_run.sh BENCH CORNER SAMPLES RUN
# The run goes to build/corners/RUN, its output to RUN.log, its times to
# RUN.time. signoff exits 1 when a row is missed, so the status is kept in
# RUN.status and judged by tools/corners.py, not here.
set -uo pipefail

bench=$1
corner=$2
samples=$3
run=build/corners/$4

echo "start $bench $corner, $samples samples"

/usr/bin/time -f "wall %e s, user %U s, system %S s" -o "$run.time" \
    "${SIGNOFF:-signoff}" sim benches/corners.toml "$bench" --corner "$corner" \
    --samples "$samples" -j 1 --out "$run" > "$run.log" 2>&1
echo $? > "$run.status"

# row lines as NAME VALUE UNIT STATUS
figures=$(sed -n -E 's/^row ([a-z0-9_]+), ([a-z]+)[^:]*: ([^ ]+) ([^ ]+) .*/\1 \3 \4 \2/p' "$run.log" | paste -sd ',' - | sed 's/,/, /g')
[ -n "$figures" ] || figures="no figures ($(grep -m1 -iE 'error|failed|timed out|void' "$run.log" || tail -1 "$run.log"))"
echo "done  $bench $corner ($(grep -m1 wall "$run.time" || echo 'no times')): $figures"
