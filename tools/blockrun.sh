#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# blockrun.sh    run one block deck by hand at one corner
# ---------------------------------------------------------------------------
# usage: tools/blockrun.sh DECK [CORNER] [SEEDS]
#   CORNER: tt ss ff, or mismatch (tt with the kit's mismatch sections, one
#   run for each seed 1..SEEDS, default 30). FIGURES, a regular expression,
#   picks the figures that a mismatch run lists by seed and sums up.
set -euo pipefail

deck=$1
corner=${2:-tt}
seeds=${3:-30}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
export ROOT=$root

case $corner in
    tt)       mos=mos_tt;          passive=typ ;;
    ss)       mos=mos_ss;          passive=wcs ;;
    ff)       mos=mos_ff;          passive=bcs ;;
    mismatch) mos=mos_tt_mismatch; passive=typ_mismatch ;;
    *)        echo "unknown corner $corner" >&2; exit 2 ;;
esac

# kit start-up file, one thread, and the deck behind its model header
write_run() {
    local run=$1 seed=$2
    mkdir -p "$run"
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
    } > "$run/.spiceinit"
    {
        echo "* $name at $corner"
        echo ".lib $models/cornerMOSlv.lib $mos"
        echo ".lib $models/cornerMOShv.lib $mos"
        echo ".lib $models/cornerRES.lib res_$passive"
        echo ".lib $models/cornerCAP.lib cap_$passive"
        echo ".lib $models/cornerHBT.lib hbt_$passive"
        echo ".lib $models/cornerDIO.lib dio_tt"
        [ -n "$seed" ] && echo ".option seed=$seed"
        sed -e "1d" -e "s|\$ROOT|$root|g" "$deck"
    } > "$run/deck.sp"
}

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------
if [ "$corner" != mismatch ]; then
    run=$root/build/blocks/$name.$corner
    write_run "$run" ""
    cd "$run"
    SPICE_USERINIT_DIR=$run PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1 | tee run.log
    exit 0
fi

# ---------------------------------------------------------------------------
# Mismatch samples
# ---------------------------------------------------------------------------
# A seed whose log lacks a figure, or holds an aborted analysis, is a failed
# sample: it is named, left out of the sums, and fails the run.
pattern=${FIGURES:-.}
trouble='^Error|^ERROR|aborted|[Nn]o convergence|[Tt]imestep too small'
failed=0
table=$root/build/blocks/$name.mismatch/figures.txt
mkdir -p "$(dirname "$table")"
: > "$table"
for seed in $(seq 1 "$seeds"); do
    run=$root/build/blocks/$name.mismatch/seed_$seed
    write_run "$run" "$seed"
    (cd "$run" && SPICE_USERINIT_DIR=$run PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1) || true
    lines=$(grep -E '^[A-Za-z0-9_]+ = [-+0-9.eE]+$' "$run/run.log" | awk -v p="$pattern" '$1 ~ p' || true)
    if [ -z "$lines" ] || grep -qE "$trouble" "$run/run.log"; then
        echo "seed $seed failed: $(grep -E -m1 "$trouble" "$run/run.log" || echo 'no figures')"
        failed=$((failed + 1))
        continue
    fi
    echo "seed = $seed"
    echo "$lines"
    echo "$lines" | awk -v s="$seed" '{ print s, $1, $3 }' >> "$table"
done

# mean and sigma of each figure over the seeds that ran, named with the
# statistic ahead of the unit (offset_lsb gives offset_sigma_lsb)
awk '
    { n[$2]++; sum[$2] += $3; sq[$2] += $3*$3; if (!($2 in order)) { order[$2] = ++count; names[count] = $2 } }
    END {
        for (i = 1; i <= count; i++) {
            f = names[i]; mean = sum[f]/n[f]
            var = n[f] > 1 ? (sq[f] - n[f]*mean*mean)/(n[f] - 1) : 0
            if (var < 0) var = 0
            stem = f; unit = ""
            if (match(f, /_[a-z0-9]+$/) && RSTART > 1) { stem = substr(f, 1, RSTART - 1); unit = substr(f, RSTART) }
            printf "%s_mean%s = %.6g\n", stem, unit, mean
            printf "%s_sigma%s = %.6g\n", stem, unit, sqrt(var)
        }
        if (count > 0) printf "samples_run = %d\n", n[names[1]]
    }' "$table"
echo "samples_failed = $failed"
[ "$failed" -eq 0 ]
