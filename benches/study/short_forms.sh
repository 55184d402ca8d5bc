#!/usr/bin/env bash
# the short forms of the wake, states and leak benches against their full forms: wake and
# states at tt and slow_hot at 3.3 V, leak at tt for the first ten fixed seeds
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
cores=${CORES:-$(nproc)}
run=build/study/short_forms
rm -rf "$run"
mkdir -p "$run"

make -s views >/dev/null
for form in full short; do
    config=signoff/kemiq.toml
    [ "$form" = full ] && config=benches/study/full_forms.toml
    signoff sim "$config" wake states --corner tt,slow_hot --at vdd=3.3 --schematic \
        --out "$run/$form" -j "$cores" > "$run/$form.log"
    signoff sim "$config" leak --corner tt --samples 10 --schematic \
        --out "$run/${form}_leak" -j "$cores" > "$run/${form}_leak.log"
done

status=0
python3 benches/study/compare_forms.py "$run/full" "$run/short" || status=1
python3 benches/study/compare_forms.py "$run/full_leak" "$run/short_leak" || status=1
exit "$status"
