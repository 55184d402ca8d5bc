#!/usr/bin/env bash
# extracted kemiq_gilbert in a short .tran at the typical corner, as signed off with
# parasitics = "rc", with capacitance only, and with the estimated wire resistance to each
# npn13G2 added to the rc netlist; prints for each the differential fundamental amplitude at
# the carrier into 50 ohm per side, alone and with a parallel inductor, and the mean supply
# current
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

run=build/study/gilbert_tran
rm -rf "$run"
mkdir -p "$run"

# the capacitance-only netlist comes from a copy of the configuration without the cell's
# parasitics line, since signoff extract writes the same file for either setting
grep -q '^parasitics = "rc"$' signoff/kemiq.toml || { echo "gilbert_tran.sh: no rc line in signoff/kemiq.toml" >&2; exit 1; }
awk '/^name = "kemiq_gilbert"$/ { cell = 1 } /^$/ { cell = 0 } !(cell && /^parasitics = /)' \
    signoff/kemiq.toml > "$run/c_only.toml"
signoff extract "$run/c_only.toml" kemiq_gilbert >/dev/null
mv build/extracted/kemiq_gilbert.spice "$run/c_only.spice"
signoff extract signoff/kemiq.toml kemiq_gilbert >/dev/null
cp build/extracted/kemiq_gilbert.spice "$run/rc.spice"
grep -q '^R' "$run/rc.spice" || { echo "gilbert_tran.sh: the rc netlist holds no resistor" >&2; exit 1; }
! grep -q '^R' "$run/c_only.spice" || { echo "gilbert_tran.sh: the c netlist holds resistors" >&2; exit 1; }

# the rc netlist with the wire resistance that extraction leaves out: each npn13G2's collector
# and emitter reach their nets through the largest typical path resistance of their group
# from kemiq resistance (quad collector to its output, quad emitter to t1 or t2, data emitter
# to the tail; a data collector keeps none)
make -s target/release/kemiq >/dev/null 2>&1
target/release/kemiq resistance build/kemiq_gilbert.gds > "$run/resistance.txt"
largest() {
    awk -v group="$1" '$1 == "largest" && $2 == group && $3 == "path:" { print $(NF - 5) / 1000 }' "$run/resistance.txt"
}
r_output=$(largest output)
r_emitter=$(largest emitter)
r_tail=$(largest tail)
[ -n "$r_output" ] && [ -n "$r_emitter" ] && [ -n "$r_tail" ] || { echo "gilbert_tran.sh: no largest path in kemiq resistance" >&2; exit 1; }
awk -v ro="$r_output" -v re="$r_emitter" -v rt="$r_tail" '
    /^X/ && $NF ~ /^nx=/ {
        name = tolower($1)
        c = $2; e = $4
        r_c = (c == "outp" || c == "outn") ? ro : 0
        r_e = (e == "tail") ? rt : re
        if (r_c > 0) { print "rw_" name "_c " c " " name "_c " r_c; $2 = name "_c" }
        print "rw_" name "_e " e " " name "_e " r_e; $4 = name "_e"
    }
    { print }
' "$run/rc.spice" > "$run/rc_wires.spice"
test "$(grep -c '^rw_' "$run/rc_wires.spice")" -eq 22 || { echo "gilbert_tran.sh: expected 22 wire resistors in rc_wires.spice" >&2; exit 1; }
echo "wire resistance added: output $r_output ohm, emitter $r_emitter ohm, tail $r_tail ohm"

cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp benches/study/gilbert_tran.sp "$run/"
cd "$run"

# 50 ohm alone, then with an ideal inductor per side that resonates the output node near
# the carrier (280 pH gave the largest amplitude in 10 pH steps on the layout with two
# devices per quad transistor, 140 pH on the one with four)
run_load() {
    cp "$1.spice" netlist.spice
    printf 'rp vcc outp 50\nrn vcc outn 50\n%s' "$2" > load.spice
    OMP_NUM_THREADS=1 ngspice -b -o "$3" gilbert_tran.sp >/dev/null
    if grep -qi "^error\|error:" "$3"; then
        grep -i "error" "$3" >&2
        exit 1
    fi
    test "$(grep -cE "^(amplitude_v|square_amplitude_v|supply_ma) = [0-9.eE+-]+$" "$3")" -eq 3
}
for netlist in rc c_only rc_wires; do
    run_load "$netlist" "" "$netlist.log"
    run_load "$netlist" $'lp vcc outp 280p\nln vcc outn 280p\n' "$netlist.tuned.log"
    echo "$netlist:"
    grep -E "^(amplitude_v|square_amplitude_v|supply_ma) = " "$netlist.log"
    sed -n 's/^amplitude_v = /tuned_amplitude_v = /p' "$netlist.tuned.log"

    # the measurement's hand check: a 0.75 V square wave has a 0.9549 V fundamental
    awk '$1 == "square_amplitude_v" { if ($3 < 0.9449 || $3 > 0.9649) { print "square wave measured at " $3 " V, not 0.9549 V"; exit 1 } }' "$netlist.log"
done
