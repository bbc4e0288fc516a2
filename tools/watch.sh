#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# watch.sh    run a long bench and print its progress
# ---------------------------------------------------------------------------
# usage: tools/watch.sh LABEL LOG TOTAL PATTERN -- COMMAND...
# PATTERN is a data file the bench appends to (its rows are counted and the
# last one is shown) or a glob of files it writes one at a time (counted).
# The command's own output goes to LOG; its exit status is returned.
set -uo pipefail

if [ $# -lt 6 ] || [ "$5" != "--" ]; then
    echo "usage: tools/watch.sh LABEL LOG TOTAL PATTERN -- COMMAND..." >&2
    exit 2
fi
label=$1
log=$2
total=$3
pattern=$4
shift 5

"$@" > "$log" 2>&1 &
pid=$!
last=""

report() {
    local count row
    if [[ "$pattern" == *"*"* ]]; then
        count=$(compgen -G "$pattern" | wc -l)
        row=""
    elif [ -f "$pattern" ]; then
        count=$(( $(wc -l < "$pattern") - 1 ))
        row=$(tail -1 "$pattern" | cut -d, -f1-3)
    else
        count=0
        row=""
    fi
    [ "$count" -lt 0 ] && count=0
    if [ "$count" != "$last" ]; then
        echo "$label: $count of $total done${row:+, last row $row}"
        last=$count
    fi
}

while kill -0 "$pid" 2> /dev/null; do
    report
    sleep 15
done
wait "$pid"
status=$?
report
echo "$label: finished with status $status"
exit $status
