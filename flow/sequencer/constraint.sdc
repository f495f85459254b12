# ============================================================================
#  constraint.sdc    timing constraints of the sequencer
# ============================================================================

set period 250.0

create_clock -name clk -period $period [get_ports CLK]
# Launch and capture share an edge in every hold check, so clock
# uncertainty applies to setup alone.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# PD is asynchronous. Its release reaches only the first synchronizer stage
# with a new value, so neither recovery nor removal is timed.
set_false_path -from [get_ports PD]
set_input_transition 0.2 [get_ports PD]

# The core samples RST_INT on the rise of PH2, after the fall of CLK, so
# every output has to settle within half a cycle of the CLK rise.
set outputs [get_ports {EN_BIAS RST_INT VALID}]
set_output_delay -max [expr {0.5 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
