#!/usr/bin/env bash
# extracted kemiq_gilbert in a short .tran at the typical corner; prints the differential
# fundamental amplitude at the carrier and the mean supply current
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

signoff extract signoff/kemiq.toml kemiq_gilbert >/dev/null
run=build/study/gilbert_tran
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp benches/study/gilbert_tran.sp "$run/"
cd "$run"
OMP_NUM_THREADS=1 ngspice -b -o ngspice.log gilbert_tran.sp >/dev/null
if grep -qi "^error\|error:" ngspice.log; then
    grep -i "error" ngspice.log >&2
    exit 1
fi
grep -E "^(amplitude_v|square_amplitude_v|supply_ma) = " ngspice.log
test "$(grep -cE "^(amplitude_v|square_amplitude_v|supply_ma) = [0-9.eE+-]+$" ngspice.log)" -eq 3

# the measurement's hand check: a 0.75 V square wave has a 0.9549 V fundamental
awk '$1 == "square_amplitude_v" { if ($3 < 0.9449 || $3 > 0.9649) { print "square wave measured at " $3 " V, not 0.9549 V"; exit 1 } }' ngspice.log
