#!/usr/bin/env bash
# ============================================================================
#  seq_flow.sh    stock OpenROAD flow and sign-off figures of the sequencer
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "seq_flow: missing tool $tool" >&2; exit 1; }
done

work="${SIGNOFF_DIR:-$root/build}/flow/sequencer"
rm -rf "$work"
mkdir -p "$work"
results="$work/results/sky130hd/sequencer/base"
reports="$work/reports/sky130hd/sequencer/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

die() {
    echo "seq_flow: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- DRC deck
# run-time copy of the platform deck on one thread
deck="$work/sky130hd_one_thread.lydrc"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)' "$deck" || die "cannot set the DRC deck to one thread"

# ---------------------------------------------------------------- flow
# abc hangs where TMPDIR is long
start=$(date +%s)
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 KLAYOUT_DRC_FILE="$deck" finish drc) > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    die "flow failed, log in $work/flow.log"
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    test -s "$results/$file" || die "flow wrote no $file"
done

# ---------------------------------------------------------------- timing
# Each corner is loaded alone, with the routed parasitics and the derate.
cat > "$work/slack.tcl" <<TCL
read_liberty \$::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $root/flow/sequencer/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
puts "setup_slack_ns [expr {1e9 * [sta::worst_slack_cmd max]}]"
puts "hold_slack_ns [expr {1e9 * [sta::worst_slack_cmd min]}]"
report_checks -path_delay max -format end
report_checks -path_delay min -format end
exit
TCL

sta_logs=()
for corner in ss_n40C_1v60 ff_n40C_1v95; do
    log="$work/slack_$corner.log"
    CORNER_LIB="$liberty/sky130_fd_sc_hd__$corner.lib" openroad -exit -no_init "$work/slack.tcl" \
        > "$log" 2>&1 || { cat "$log" >&2; die "STA failed at $corner"; }
    grep -E '^(setup|hold)_slack_ns ' "$log" | sed "s/^/$corner /"
    sta_logs+=("$log")
done

# ---------------------------------------------------------------- cells
cells=$(grep -cE '^\s*sky130_fd_sc_hd__\w+\s' "$results/6_final.v" || true)
grep -E '^\s*sky130_fd_sc_hd__\w+\s' "$results/6_final.v" | awk '{print $1}' | sort | uniq -c
echo "function cells in the final netlist: $cells"

# ---------------------------------------------------------------- figures
logs="$work/logs/sky130hd/sequencer/base"
python3 -m dolstep.flow_report \
    --route-metrics "$logs/5_2_route.json" \
    --route-report "$reports/5_route_drc.rpt" \
    --klayout-report "$reports/6_drc.lyrdb" \
    "${sta_logs[@]}"
