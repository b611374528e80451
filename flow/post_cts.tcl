# ============================================================================
# post_cts.tcl  Timing repair once the clock trees are built
# ============================================================================

# SDC_FILE is no longer set at this step, so the constraints come in under a
# name of their own and are read again with the clocks propagated.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
