#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : OpenROAD flow and timing report of the logic
# ---------------------------------------------------------------------------
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$repo/build}/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp PULSE_WIDTH_REPO=$repo PDK_ROOT
# Every run starts from scratch, so a stale stage can't be reported.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
    DESIGN_CONFIG="$repo/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}

results=$work/results/sky130hd/pulse_width/base
logs=$work/logs/sky130hd/pulse_width/base
reports=$work/reports/sky130hd/pulse_width/base
libdir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Router violations: the last count of the detailed router, and the DRC
# report it leaves (one "violation type" line per violation).
drt=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -1 | grep -o '[0-9]*$' || true)
rpt=0
if [[ -s $reports/5_route_drc.rpt ]]; then
    rpt=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
fi
[[ -n $drt ]] || { echo "run.sh: no violation count in 5_2_route.log" >&2; exit 1; }
violations=$(( drt > rpt ? drt : rpt ))

# One openroad session per corner, with that corner's Liberty only.
sta_corner() {
    local lib=$1
    cat > "$work/sta_$2.tcl" <<TCL
read_liberty $lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
if {[file exists $results/6_final.spef]} { read_spef $results/6_final.spef } else {
    puts stderr "no 6_final.spef"; exit 1 }
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -format full_clock_expanded > $work/sta_$2.rpt
exit
TCL
    openroad -no_init -exit "$work/sta_$2.tcl" > "$work/sta_$2.log" 2>&1 || {
        tail -20 "$work/sta_$2.log" >&2; exit 1; }
}
sta_corner "$libdir/sky130_fd_sc_hd__ss_100C_1v60.lib" slow
sta_corner "$libdir/sky130_fd_sc_hd__ff_n40C_1v95.lib" fast

pick() { grep -o "^worst slack $1 [-0-9.]*" "$work/sta_$2.log" | tail -1 | sed 's/.* //'; }
sss=$(pick max slow); hss=$(pick min slow)
ssf=$(pick max fast); hsf=$(pick min fast)
for v in "$sss" "$hss" "$ssf" "$hsf"; do
    [[ $v =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "run.sh: a slack is missing" >&2; exit 1; }
done

echo "violations = $violations"
echo "setup_slack_slow_ns = $sss"
echo "hold_slack_slow_ns = $hss"
echo "setup_slack_fast_ns = $ssf"
echo "hold_slack_fast_ns = $hsf"
