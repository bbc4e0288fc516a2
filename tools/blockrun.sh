#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# blockrun.sh    run one block deck by hand at one corner
# ---------------------------------------------------------------------------
# usage: tools/blockrun.sh DECK [CORNER]   (CORNER: tt ss ff, default tt)
set -euo pipefail

deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=$root/build/blocks/$name.$corner
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$run"

case $corner in
    tt) passive=typ ;;
    ss) passive=wcs ;;
    ff) passive=bcs ;;
    *)  echo "unknown corner $corner" >&2; exit 2 ;;
esac

# kit start-up file, one thread
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
} > "$run/.spiceinit"

# model header, then the deck without its title
{
    echo "* $name at $corner"
    echo ".lib $models/cornerMOSlv.lib mos_$corner"
    echo ".lib $models/cornerMOShv.lib mos_$corner"
    echo ".lib $models/cornerRES.lib res_$passive"
    echo ".lib $models/cornerCAP.lib cap_$passive"
    echo ".lib $models/cornerHBT.lib hbt_$passive"
    echo ".lib $models/cornerDIO.lib dio_$corner"
    sed -e "1d" -e "s|\$ROOT|$root|g" "$deck"
} > "$run/deck.sp"

cd "$run"
export ROOT=$root
SPICE_USERINIT_DIR=$run PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1 | tee run.log
