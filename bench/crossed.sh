#!/bin/sh
# Runs block decks at the crossed corners, one after another, and keeps each
# run's figures in build/crossed. Usage: bench/crossed.sh [DECK ...]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
corners=$(python3 -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('$root/bench/crossed_corners.toml', 'rb'))['corner']))")
decks=${*:-$CROSSED_DECKS}
mkdir -p "$root/build/crossed"
status=0
for deck in $decks; do
    for corner in $corners; do
        name=$(basename "$deck" .sp)
        out=$root/build/crossed/$name-$corner.txt
        start=$(date +%s)
        if "$root/bench/sim.sh" "$deck" "$corner" > "$out" 2>&1; then
            result=ran
        else
            result=FAILED
            status=1
        fi
        echo "$name $corner $result $(( $(date +%s) - start )) s" | tee -a "$root/build/crossed/summary.txt"
    done
done
exit $status
