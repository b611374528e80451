Column channel converting a dark line and a 40 mV line over the full ramp
* ============================================================================
* full_line.sp  Full 1024-code conversions of the whole channel
* ============================================================================

.include sequencer_full.sp
.include convert_channel.sp
.param step_window = 0
.end
