#!/usr/bin/env bash
# Every bias device of build/kemiq_mixer_core.spice wrapped, in one row without gaps that
# holds each ordered pair of kinds side by side, at typical currents and again near the
# highest that each device takes. Both rows go through the kit's DRC deck as signoff runs it,
# then through signoff's DRC and LVS.
set -euo pipefail
cd "$(dirname "$0")/.."

netlist=${1:-build/kemiq_mixer_core.spice}
run=build/tests/wrap_sample
cells=(kemiq_wrap_sample kemiq_wrap_highest)
[ -f "$netlist" ] || { echo "wrap_sample: no $netlist (make views writes it)" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "wrap_sample: PDK_ROOT is not set" >&2; exit 1; }
export KLAYOUT_PATH=${KLAYOUT_PATH:-$PDK_ROOT/ihp-sg13g2/libs.tech/klayout}

rm -rf "$run"
mkdir -p "$run/devices" "$run/tmp"
# the kit's PCell library writes fixed names in TMPDIR; this run keeps its own
export TMPDIR="$PWD/$run/tmp"

sample() {
    ${CARGO:-cargo} run --quiet --locked --release -p kemiq-layout --example wrap_sample -- "$@"
}
sample list "$netlist" "$run/devices/list"
klayout -zz -r layout/devices.py -rd list="$run/devices/list" -rd out="$run/devices" \
    >"$run/devices/log" 2>&1 || { cat "$run/devices/log"; exit 1; }
sample draw "$netlist" "$run/devices" data/current_limits.txt "$run"
sample draw "$netlist" "$run/devices" data/current_limits.txt "$run" --highest

# BEOL flat, FEOL deep, then the maximal deck, with the switches of signoff's run
deck=$KLAYOUT_PATH/tech/drc
reports=()
for cell in "${cells[@]}"; do
    out=$PWD/$run/drc/$cell
    mkdir -p "$out"
    common=(-rd input="$PWD/$run/$cell.gds" -rd top_cell="$cell" -rd topcell="$cell" -rd thr=1
        -rd threads=1 -rd log=/dev/null -rd no_recommended=false)
    klayout -b -r "$deck/ihp-sg13g2.drc" "${common[@]}" -rd report="$out/back.lyrdb" \
        -rd run_mode=flat -rd no_feol=true >"$out/back.log" 2>&1 \
        || { cat "$out/back.log"; exit 1; }
    klayout -b -r "$deck/ihp-sg13g2.drc" "${common[@]}" -rd report="$out/front.lyrdb" \
        -rd run_mode=deep -rd no_beol=true -rd no_offgrid=true -rd no_angle=true \
        -rd no_pin=true -rd no_forbidden=true >"$out/front.log" 2>&1 \
        || { cat "$out/front.log"; exit 1; }
    klayout -b -r "$deck/rule_decks/sg13g2_maximal.drc" "${common[@]}" \
        -rd report="$out/extra.lyrdb" -rd run_mode=flat >"$out/extra.log" 2>&1 \
        || { cat "$out/extra.log"; exit 1; }
    reports+=("$out"/{back,front,extra}.lyrdb)
done
python3 - "${reports[@]}" <<'EOF'
import sys
import xml.etree.ElementTree as ET
from collections import Counter

failed = False
for report in sys.argv[1:]:
    root = ET.parse(report).getroot()
    items = Counter(item.findtext("category").strip("'") for item in root.iter("item"))
    print(f"wrap_sample: {report}: {sum(items.values())} violations {dict(items) or ''}")
    failed |= bool(items)
sys.exit(1 if failed else 0)
EOF

config=$run/wrap_sample.toml
printf 'kind = "analog"\nkit = "ihp-sg13g2"\nname = "wrap_sample"\n' >"$config"
for cell in "${cells[@]}"; do
    cat >>"$config" <<EOF

[[cell]]
name = "$cell"
layout = "$run/$cell.gds"
schematic = "$run/$cell.spice"
ports = "$(cat "$run/$cell.ports")"
EOF
done
${SIGNOFF:-signoff} run "$config" --only drc,lvs | tee "$run/signoff.log"
grep -q "^PASS  drc" "$run/signoff.log" && grep -q "^PASS  lvs" "$run/signoff.log"
