Column channel at gain 4 converting a dark line and a 80 mV line
* ============================================================================
* convert_gain4.sp  Windowed conversions at gain 4
* ============================================================================

.include sequencer_window.sp
.include convert_channel.sp
.param gain = 4
.end
