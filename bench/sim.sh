#!/bin/sh
# Runs one block deck at one corner in its own folder under build/sim.
set -eu
deck=$1
corner=${2:-typ}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=$root/build/sim/$name-$corner
mkdir -p "$run"
python3 "$root/bench/corner.py" "$corner" > "$run/corner.spice"
cat "$root"/build/xschem/*.spice > "$run/cells.spice"
sed "s|@PDK_ROOT@|${PDK_ROOT:-/opt/pdk}|" "$root/bench/spiceinit" > "$run/.spiceinit"

# The models and cells come first, as signoff supplies them to the same deck.
{
    head -n 1 "$root/$deck"
    echo ".include corner.spice"
    echo ".include cells.spice"
    tail -n +2 "$root/$deck" | grep -v -i -E '^\.include +(corner|cells)\.spice' |
        sed "s|^\.include \.\./|.include $root/|I"
} > "$run/run.sp"

cd "$run"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }

# ngspice exits 0 after an aborted analysis, and the control section then runs on without it.
if grep -q -i -E 'timestep too small|simulation\(s\) aborted' run.log; then
    grep -i -E 'timestep too small|simulation\(s\) aborted' run.log | head -5
    exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_.]* *= ' run.log || true
