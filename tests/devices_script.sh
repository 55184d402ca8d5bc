#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

run=build/tests/devices_script
rm -rf "$run"
mkdir -p "$run/tmp"
# the kit's PCell library writes fixed names in TMPDIR; this run keeps its own
export TMPDIR="$PWD/$run/tmp"
failed=0
passed=0

for list in tests/cases/devices/*.list missing.list; do
    name=$(basename "$list" .list)
    out="$run/$name"
    mkdir -p "$out"
    if klayout -zz -r layout/devices.py -rd list="$list" -rd out="$out" >"$out/stdout" 2>"$out/stderr"; then
        echo "devices_script: $name: accepted, expected an error"
        failed=$((failed + 1))
    elif ! grep -q "devices.py:\|Error" "$out/stderr" || compgen -G "$out/*.gds" >/dev/null; then
        echo "devices_script: $name: failed without a message, or left a GDS"
        failed=$((failed + 1))
    else
        passed=$((passed + 1))
    fi
done

echo "devices_script: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
