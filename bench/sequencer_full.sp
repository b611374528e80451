* ============================================================================
* sequencer_full.sp  Sequencer image for full 1235-cycle lines
* ============================================================================

.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p
.param line_cycles = 1235
