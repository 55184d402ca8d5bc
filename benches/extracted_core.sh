#!/usr/bin/env bash
# the states bench on kemiq_mixer with kemiq_mixer_core replaced by its extracted netlist and
# the spirals' plates at their terminals, at every corner at 3.3 V, printed beside the study on
# the extracted Gilbert cells
set -euo pipefail
cd "$(dirname "$0")/.."
. benches/study_common.sh
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
run=build/study/extracted_core
cells=build/study/extracted_cells/sim
lscales=1
rm -rf "$run"
mkdir -p "$run"

[ -d "$cells/spec/states" ] || { echo "extracted_core.sh: no study on the extracted Gilbert cells in $cells; run benches/extracted_cells.sh first" >&2; exit 1; }
[ build/extracted/kemiq_mixer_core.spice -nt build/kemiq_mixer_core.gds ] || { echo "extracted_core.sh: build/extracted/kemiq_mixer_core.spice is missing or older than build/kemiq_mixer_core.gds; make extracted-core extracts it" >&2; exit 1; }

# the schematic's device names go onto the extracted npn13G2 of the same nets, in order, those of
# the Gilbert cells as CELL.DEVICE, which ngspice expands to the same path as the hierarchy
# does, so that the bench's probes of the quad devices find them
awk '
    function add(key, name) { names[key] = names[key] " " name; count++ }
    FNR == 1 { file++ }
    file == 1 && tolower($1) == ".subckt" { for (i = 3; i <= NF; i++) port[i - 2] = $i; ports = NF - 2; next }
    file == 1 && tolower($NF) ~ /^nx=/ { devices++; device[devices] = $1; pins[devices] = $2 " " $3 " " $4; next }
    file == 2 && tolower($NF) ~ /^nx=/ { add($2 " " $3 " " $4, $1); next }
    file == 2 && $NF == "kemiq_gilbert" {
        if (NF != ports + 2) { print "extracted_core.sh: " $1 " has " NF - 2 " nets for " ports " ports" > "/dev/stderr"; exit 1 }
        for (i = 1; i <= ports; i++) net[port[i]] = $(i + 1)
        for (d = 1; d <= devices; d++) {
            split(pins[d], pin, " ")
            add(net[pin[1]] " " net[pin[2]] " " net[pin[3]], $1 "." device[d])
        }
        next
    }
    file == 3 && /^X/ && tolower($NF) ~ /^nx=/ {
        key = $2 " " $3 " " $4
        if (split(names[key], left, " ") == 0) { print "extracted_core.sh: no schematic device left for " $0 > "/dev/stderr"; exit 1 }
        $1 = left[1]
        names[key] = substr(names[key], length(left[1]) + 2)
        renamed++
    }
    file == 3 { print }
    END { if (renamed != count) { print "extracted_core.sh: " renamed " extracted devices for " count " in the schematic" > "/dev/stderr"; exit 1 } }
' build/kemiq_gilbert.spice build/kemiq_mixer_core.spice build/extracted/kemiq_mixer_core.spice > "$run/kemiq_mixer_core.spice"

study_config kemiq_extracted_core kemiq_mixer_core "$run/kemiq_mixer_core.spice"

study_sim "$lscales"
python3 benches/compare_study.py "$run/sim" "$cells" signoff/kemiq.limits.toml ${lscales//,/ }
