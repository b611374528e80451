Dark line 160 uV below black
* ============================================================================
* convert_below_black.sp  Dark line with the column above its reset level
* ============================================================================

.include ../../bench/sequencer_window.sp
.include ../../bench/convert_channel.sp
.param dark_shift = 160u
