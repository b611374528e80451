Column channel converting a dark line and a 40 mV line
* ============================================================================
* convert.sp  Windowed conversions of the whole channel
* ============================================================================

.include sequencer_window.sp
.include convert_channel.sp
.end
