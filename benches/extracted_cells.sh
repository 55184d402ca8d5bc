#!/usr/bin/env bash
# the states bench on kemiq_mixer with both Gilbert cells replaced by the extracted
# kemiq_gilbert and the spirals' plates at their terminals, at every corner at 3.3 V with every
# spiral inductance 7 percent low, nominal and 7 percent high, judged by benches/judge_study.py
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
run=build/study/extracted_cells
rm -rf "$run"
mkdir -p "$run"

signoff extract signoff/kemiq.toml kemiq_gilbert >/dev/null

# the schematic's device names go onto the extracted devices of the same nets, in order, so
# that the bench's probes of the quad devices find them
awk '
    FNR == NR { if (tolower($1) ~ /^xq/) { key = $2 " " $3 " " $4; names[key] = names[key] " " $1; count++ } next }
    /^X/ && $NF ~ /^nx=/ {
        key = $2 " " $3 " " $4
        if (split(names[key], left, " ") == 0) { print "extracted_cells.sh: no schematic device left for " $0 > "/dev/stderr"; exit 1 }
        $1 = left[1]
        names[key] = substr(names[key], length(left[1]) + 2)
        renamed++
    }
    { print }
    END { if (renamed != count) { print "extracted_cells.sh: " renamed " extracted devices for " count " in the schematic" > "/dev/stderr"; exit 1 } }
' build/kemiq_gilbert.spice build/extracted/kemiq_gilbert.spice > "$run/kemiq_gilbert.spice"

# the sign-off configuration with kemiq_gilbert on that netlist and without its layout, and
# kemiq_mixer with its spirals' plates
awk -v netlist="$run/kemiq_gilbert.spice" -v block=build/kemiq_mixer_plates.spice '
    /^name = "kemiq"$/ { print "name = \"kemiq_extracted_cells\""; next }
    /^name = "kemiq_gilbert"$/ { cell = 1 }
    /^name = "kemiq_mixer"$/ { mixer = 1 }
    /^$/ { cell = 0; mixer = 0 }
    cell && /^layout = / { print "layout = \"\""; next }
    cell && /^schematic = / { print "schematic = \"" netlist "\""; next }
    cell && /^parasitics = / { next }
    mixer && /^schematic = / { print "schematic = \"" block "\""; next }
    { print }
' signoff/kemiq.toml > "$run/config.toml"
grep -q "^schematic = \"$run/kemiq_gilbert.spice\"$" "$run/config.toml" || { echo "extracted_cells.sh: kemiq_gilbert not found in signoff/kemiq.toml" >&2; exit 1; }
grep -q "^schematic = \"build/kemiq_mixer_plates.spice\"$" "$run/config.toml" || { echo "extracted_cells.sh: kemiq_mixer not found in signoff/kemiq.toml" >&2; exit 1; }
grep -q "^cplate_lload_outp " build/kemiq_mixer_plates.spice || { echo "extracted_cells.sh: build/kemiq_mixer_plates.spice holds no plate of the tuned load" >&2; exit 1; }

# signoff sim exits 1 on a missed row as on a failed run, so each run's summary line is read
# instead: a failed run prints its fault where the others print their figures
signoff sim "$run/config.toml" states --at vdd=3.3 --at lscale=0.93,1,1.07 --schematic --out "$run/sim" -j "${CORES:-$(nproc)}" > "$run/sim.log" || true
grep -E "^states " "$run/sim.log" || true
runs=$(grep -cE "^states [a-z_]+ lscale=[0-9.]+ vdd=3\.3: .*f_tank_ghz=" "$run/sim.log" || true)
[ "$runs" -eq 9 ] || { cat "$run/sim.log"; echo "extracted_cells.sh: $runs of 9 states runs printed their figures" >&2; exit 1; }
python3 benches/judge_study.py "$run/sim" signoff/kemiq.limits.toml signoff/pending build/tank_hand.txt
