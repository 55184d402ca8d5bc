#!/usr/bin/env bash
# every bias device of the mixer core's netlist wrapped in one row, at typical currents and
# near the highest, through signoff's drc and lvs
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
