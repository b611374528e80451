* ============================================================================
* sequencer_window.sp  Sequencer image for 406-cycle windowed lines
* ============================================================================

.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_window.vvp"] delay=10p
.param line_cycles = 406
