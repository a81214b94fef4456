#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh : testbench and reset test of the logic
# ---------------------------------------------------------------------------
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$repo/build/logic}
mkdir -p "$out"
rtl=$repo/rtl

run() {  # run NAME TOP-FILE KEY
    local name=$1 tb=$2 key=$3 line
    iverilog -g2012 -Wall -o "$out/$name.vvp" \
        "$rtl/pulse_width.sv" "$rtl/stretcher_model.sv" "$rtl/$tb" \
        > "$out/$name.compile.log" 2>&1 || {
        cat "$out/$name.compile.log" >&2; echo "logic.sh: $tb does not compile" >&2; exit 1; }
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || {
        tail -20 "$out/$name.log" >&2; echo "logic.sh: $tb failed to run" >&2; exit 1; }
    line=$(grep -E "^$key = [0-9]+$" "$out/$name.log" || true)
    [[ $(printf '%s\n' "$line" | grep -c .) -eq 1 ]] || {
        tail -20 "$out/$name.log" >&2; echo "logic.sh: no single '$key' line from $tb" >&2; exit 1; }
    echo "$line"
}

# The d_cosim wrapper must elaborate too.
iverilog -g2012 -o "$out/pulse_width_cosim.vvp" -s pulse_width_cosim \
    "$rtl/pulse_width.sv" "$rtl/pulse_width_cosim.sv" > "$out/cosim.compile.log" 2>&1 || {
    cat "$out/cosim.compile.log" >&2; echo "logic.sh: pulse_width_cosim does not compile" >&2; exit 1; }

run pulse_width_tb pulse_width_tb.sv failures
run pulse_width_reset_tb pulse_width_reset_tb.sv unknown_outputs
