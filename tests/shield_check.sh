#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

run=build/tests/shield_check
rm -rf "$run"
mkdir -p "$run/tmp"
# the kit's PCell library writes fixed names in TMPDIR; this run keeps its own
export TMPDIR="$PWD/$run/tmp"
failed=0
passed=0

if ! klayout -zz -r tests/cases/shield/make_cases.py -rd out="$run" -rd check=layout/shield_check.py \
    >"$run/make_cases.stdout" 2>"$run/make_cases.stderr"; then
    echo "shield_check: the case script failed"
    cat "$run/make_cases.stderr"
    echo "shield_check: 0 passed, 1 failed"
    exit 1
fi
printf 'this is a text file, not GDS\n' >"$run/garbled.gds"

# expect NAME GDS pass|fail [CELL NAMED] [CELL NOT NAMED]
expect() {
    local name=$1 gds=$2 outcome=$3 named=${4:-} spared=${5:-}
    local out="$run/$name"
    local got=fail
    if klayout -zz -r layout/shield_check.py -rd gds="$gds" >"$out.stdout" 2>"$out.stderr"; then
        got=pass
    fi
    if [ "$got" != "$outcome" ]; then
        echo "shield_check: $name: the check gave $got, expected $outcome"
        cat "$out.stderr"
        failed=$((failed + 1))
    elif [ "$outcome" = fail ] && ! grep -q "^shield_check.py: " "$out.stderr"; then
        echo "shield_check: $name: failed without a message"
        failed=$((failed + 1))
    elif [ -n "$named" ] && ! grep -q "^shield_check.py: $named: " "$out.stderr"; then
        echo "shield_check: $name: the message does not name $named"
        failed=$((failed + 1))
    elif [ -n "$spared" ] && grep -q "^shield_check.py: $spared: " "$out.stderr"; then
        echo "shield_check: $name: the message names $spared, which has its shield"
        failed=$((failed + 1))
    else
        passed=$((passed + 1))
    fi
}

expect above "$run/above.gds" pass
expect below "$run/below.gds" fail spiral_below
expect bare "$run/bare.gds" fail spiral_bare
expect plate "$run/plate.gds" fail spiral_plate
expect floating "$run/floating.gds" fail spiral_floating
expect pair_a_bare "$run/pair_a_bare.gds" fail spiral_a spiral_b
expect pair_b_bare "$run/pair_b_bare.gds" fail spiral_b spiral_a
expect no_marker "$run/no_marker.gds" fail
expect garbled "$run/garbled.gds" fail
expect missing "$run/missing.gds" fail

# every spiral cell that the generator built
built=0
for gds in build/kemiq_spiral_*.gds; do
    [ -e "$gds" ] || continue
    built=$((built + 1))
    expect "$(basename "$gds" .gds)" "$gds" pass
done
if [ "$built" -eq 0 ]; then
    echo "shield_check: no build/kemiq_spiral_*.gds to check; build the views first"
    failed=$((failed + 1))
fi

echo "shield_check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
