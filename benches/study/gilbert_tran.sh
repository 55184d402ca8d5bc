#!/usr/bin/env bash
# extracted kemiq_gilbert in a short .tran at the typical corner; prints the differential
# fundamental amplitude at the carrier into 50 ohm per side, alone and with a parallel
# inductor, and the mean supply current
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

# the setup of the first extraction, 50 ohm alone, then with an ideal inductor per side that
# resonates the output node near the carrier (280 pH gave the largest amplitude in 10 pH steps
# on the layout with two devices per quad transistor, 140 pH on the one with four)
run_load() {
    printf 'rp vcc outp 50\nrn vcc outn 50\n%s' "$1" > load.spice
    OMP_NUM_THREADS=1 ngspice -b -o "$2" gilbert_tran.sp >/dev/null
    if grep -qi "^error\|error:" "$2"; then
        grep -i "error" "$2" >&2
        exit 1
    fi
    test "$(grep -cE "^(amplitude_v|square_amplitude_v|supply_ma) = [0-9.eE+-]+$" "$2")" -eq 3
}
run_load "" ngspice.log
run_load $'lp vcc outp 280p\nln vcc outn 280p\n' tuned.log
grep -E "^(amplitude_v|square_amplitude_v|supply_ma) = " ngspice.log
sed -n 's/^amplitude_v = /tuned_amplitude_v = /p' tuned.log

# the measurement's hand check: a 0.75 V square wave has a 0.9549 V fundamental
awk '$1 == "square_amplitude_v" { if ($3 < 0.9449 || $3 > 0.9649) { print "square wave measured at " $3 " V, not 0.9549 V"; exit 1 } }' ngspice.log
