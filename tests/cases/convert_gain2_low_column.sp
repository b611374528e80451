Column step of 240 mV at gain 2 from a 1.2 V column reset
* ============================================================================
* convert_gain2_low_column.sp  Gain-2 line that takes the column near 1 V
* ============================================================================
* The reset rail is lowered until the column resets near 1.22 V at slow, and
* the 960-code step leaves it near 0.98 V with unit 2's switch closed.

.include ../../bench/sequencer_window.sp
.include ../../bench/convert_channel.sp
.param gain        = 2
.param step_mv     = 240
.param step_window = 850
.param reset_shift = -0.24
.end
