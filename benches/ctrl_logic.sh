#!/usr/bin/env bash
# ============================================================================
#  ctrl_logic.sh    compile and run the OTA control logic testbench
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

: "${PDK_ROOT:?PDK_ROOT is not set}"
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="build/logic/tb"
mkdir -p "$work"

# compile
iverilog -g2012 -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 \
    -o "$work/ctrl_logic_tb.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
    logic/ota_control4.v logic/ota_control2.v logic/tb/ctrl_logic_tb.sv

# run
vvp -n "$work/ctrl_logic_tb.vvp" | tee "$work/ctrl_logic_tb.log"

# both result lines are required
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/ctrl_logic_tb.log"; then
        echo "ctrl_logic: line '$figure = N' missing" >&2
        exit 1
    fi
done
