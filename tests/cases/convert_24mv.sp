Column step of 24 mV
* ============================================================================
* convert_24mv.sp  24 mV step, converted in the window from code 264
* ============================================================================

.include ../../bench/sequencer_window.sp
.include ../../bench/convert_channel.sp
.param step_mv     = 24
.param step_window = 264
