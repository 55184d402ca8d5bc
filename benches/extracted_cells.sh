#!/usr/bin/env bash
# the states bench on kemiq_mixer with both Gilbert cells replaced by the extracted
# kemiq_gilbert and the spirals' plates at their terminals, at every corner at 3.3 V with every
# spiral inductance 7 percent low, nominal and 7 percent high, judged by benches/judge_study.py
set -euo pipefail
cd "$(dirname "$0")/.."
. benches/study_common.sh
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
run=build/study/extracted_cells
rm -rf "$run"
mkdir -p "$run"

extracted=build/extracted/kemiq_gilbert.spice
[ "$extracted" -nt build/kemiq_gilbert.gds ] || { echo "extracted_cells.sh: $extracted is missing or older than build/kemiq_gilbert.gds; make views extracts it" >&2; exit 1; }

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

study_config kemiq_extracted_cells kemiq_gilbert "$run/kemiq_gilbert.spice"

study_sim 0.93,1,1.07
python3 benches/judge_study.py "$run/sim" signoff/kemiq.limits.toml signoff/pending build/tank_hand.txt
