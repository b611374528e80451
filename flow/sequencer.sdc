# ============================================================================
# sequencer.sdc  Timing constraints of the sequencer
# ============================================================================

set clk_period 40.0
set io_delay [expr {0.2 * $clk_period}]

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# comp clocks the column latch directly. It has no period of its own, so the
# line clock's period stands in and every path to or from it is bounded below.
create_clock -name comp -period $clk_period [get_ports comp]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs [get_ports {rst_n start window[*] gain[*]}]

set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0.0       $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0       [all_outputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Crossing between clk and comp
# ----------------------------------------------------------------------------

# The Gray count is taken by comp at any time, and one bit moves per code, so
# the code read is off by at most one as long as every bit reaches the latch
# within one code. Bound that delay to one period, and drop the hold check,
# which has no meaning between unrelated edges. The same bound holds the
# release of the latch clear (recovery).
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks clk] -to [get_clocks comp]
# Hold between unrelated edges, see above
set_false_path -hold -from [get_clocks clk] -to [get_clocks comp]

# The transfer register copies the latch one whole cycle after the latch is
# disarmed, and comp_meta is the first stage of a synchroniser. Bound both to
# one period, and drop the hold check for the same reason.
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks comp] -to [get_clocks clk]
# Hold between unrelated edges, see above
set_false_path -hold -from [get_clocks comp] -to [get_clocks clk]
