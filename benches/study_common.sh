# study_config NAME CELL NETLIST writes $run/config.toml: the sign-off configuration named NAME
# with CELL on NETLIST and without its layout, and kemiq_mixer with its spirals' plates
study_config() {
    local name=$1 cell=$2 netlist=$3 script
    script=$(basename "$0")
    awk -v name="$name" -v cell="$cell" -v netlist="$netlist" -v block=build/kemiq_mixer_plates.spice '
        /^name = "kemiq"$/ { print "name = \"" name "\""; next }
        $0 == "name = \"" cell "\"" { inside = 1 }
        /^name = "kemiq_mixer"$/ { mixer = 1 }
        /^$/ { inside = 0; mixer = 0 }
        inside && /^layout = / { print "layout = \"\""; next }
        inside && /^schematic = / { print "schematic = \"" netlist "\""; next }
        inside && /^parasitics = / { next }
        mixer && /^schematic = / { print "schematic = \"" block "\""; next }
        { print }
    ' signoff/kemiq.toml > "$run/config.toml"
    grep -q "^schematic = \"$netlist\"$" "$run/config.toml" || { echo "$script: $cell not found in signoff/kemiq.toml" >&2; exit 1; }
    grep -q "^schematic = \"build/kemiq_mixer_plates.spice\"$" "$run/config.toml" || { echo "$script: kemiq_mixer not found in signoff/kemiq.toml" >&2; exit 1; }
    grep -q "^cplate_lload_outp " build/kemiq_mixer_plates.spice || { echo "$script: build/kemiq_mixer_plates.spice holds no plate of the tuned load" >&2; exit 1; }
}

# study_sim LSCALES runs the states bench of $run/config.toml at every corner at 3.3 V and at
# each of LSCALES, commas between them, into $run/sim. signoff sim exits 1 on a missed row as
# on a failed run, so each run's summary line is read instead: a failed run prints its fault
# where the others print their figures.
study_sim() {
    local lscales=$1 script expected runs
    script=$(basename "$0")
    signoff sim "$run/config.toml" states --at vdd=3.3 --at lscale="$lscales" --schematic --out "$run/sim" -j "${CORES:-$(nproc)}" > "$run/sim.log" || true
    grep -E "^states " "$run/sim.log" || true
    expected=$(( 3 * $(tr , '\n' <<< "$lscales" | wc -l) ))
    runs=$(grep -cE "^states [a-z_]+ lscale=[0-9.]+ vdd=3\.3: .*f_tank_ghz=" "$run/sim.log" || true)
    [ "$runs" -eq "$expected" ] || { cat "$run/sim.log"; echo "$script: $runs of $expected states runs printed their figures" >&2; exit 1; }
}
