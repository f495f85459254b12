#!/usr/bin/env bash
# ============================================================================
#  seq_logic.sh    compile and run the sequencer testbench
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

# RTL by default, or a gate-level netlist of the flow with --netlist FILE
design="logic/sequencer.sv"
name="rtl"
if [[ $# -gt 0 ]]; then
    if [[ $# -ne 2 || "$1" != "--netlist" ]]; then
        echo "usage: seq_logic.sh [--netlist FILE]" >&2
        exit 2
    fi
    design="$2"
    name="netlist"
fi
test -s "$design" || { echo "seq_logic: $design not found" >&2; exit 1; }

work="build/logic/tb"
mkdir -p "$work"
log="$work/seq_tb_$name.log"
sources=("$design")

# The sequencer bench needs a model that modulates, not a corner's fit, so
# the model takes its parameters from the example block results of the tests.
params="$work/seq_model_params.txt"
python3 -m dolstep.fit tests/cases/blocks_tt_example.json -o "$params" > "$work/seq_fit.log" 2>&1 \
    || { cat "$work/seq_fit.log" >&2; echo "seq_logic: model fit failed" >&2; exit 1; }

# The flow's netlist has no power pins, so the kit models are used without them.
if [[ "$name" == netlist ]]; then
    : "${PDK_ROOT:?PDK_ROOT is not set}"
    models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources=("$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$design")
fi

# compile
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/seq_tb_$name.vvp" \
    "${sources[@]}" logic/dolstep_model.sv logic/tb/seq_tb.sv

# run
vvp -n "$work/seq_tb_$name.vvp" "+model_params=$params" | tee "$log"

# both result lines are required
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "seq_logic: line '$figure = N' missing" >&2
        exit 1
    fi
done
